"""Model headers for the block benches at the sign-off corners and at the crossed corners."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "snostep.limits.toml"

CROSSED = ROOT / "bench" / "crossed.toml"

RESCAP = {"typical": "typical", "nom": "typical", "high": "high", "low": "low"}


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the kit cannot be found")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"{combined}: no such folder")
    return combined


def named(path):
    return {entry["name"]: entry for entry in tomllib.loads(path.read_text())["corner"]}


def corners():
    """Every named corner: the locked ones first, then the crossed ones."""
    return {**named(LIMITS), **named(CROSSED)}


def header(name):
    """Model includes, temperature and supply of a named corner, as the kit's combined library
    composes them."""
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown corner {name}; known: {', '.join(table)}")
    corner = table[name]
    combined = kit()
    process = corner["process"]
    res = RESCAP[corner.get("res", "typical")]
    cap = RESCAP[corner.get("cap", "typical")]
    parameters = {"typical": "nom", "high": "high", "low": "low"}
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters[res]}.spice",
        f"continuous/parameters_cap_{parameters[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    lines = [f"* corner {name}"]
    lines += [f".param {switch}=0" for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {factor}=1" for factor in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / path}" for path in includes]
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"
