"""Runs a block bench of bench/ at a named corner, in its own folder under build/bench/."""
import argparse
import re
import subprocess
import sys

from snostep import corners

BENCHES = corners.ROOT / "bench"


def deck(bench, corner):
    """The bench's deck with the corner's header after its title line and its cells found from
    the project's spice and build folders."""
    source = BENCHES / f"{bench}.sp"
    if not source.is_file():
        raise SystemExit(f"{source}: no such bench")
    title, *body = source.read_text().splitlines()
    kept = []
    for line in body:
        if re.match(r"\s*\.(lib|temp)\b|\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            raise SystemExit(f"{source}: a block bench takes its models, temperature and supply from the corner: {line}")
        kept.append(re.sub(r"^(\s*\.include\s+)\.\./(spice|build)/", rf"\g<1>{corners.ROOT}/\g<2>/", line))
    return "\n".join([title, corners.header(corner), *kept]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = corners.ROOT / "build" / "bench" / f"{args.bench}-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{args.bench}.sp"
    path.write_text(deck(args.bench, args.corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{args.bench}.log").write_text(log)
    figures = [line for line in log.splitlines() if re.match(r"^\s*[a-z_0-9]+\s*=\s*\S+\s*$", line)]
    print(f"{args.bench} at {args.corner} ({folder}):")
    print("\n".join(figures) if figures else "no figures printed")
    failed = result.returncode != 0 or re.search(r"^\s*(error|fatal)\b|\berror:", log, re.IGNORECASE | re.MULTILINE)
    if failed:
        print(f"ngspice failed, see {folder / (args.bench + '.log')}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
