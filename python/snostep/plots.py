"""Datasheet plots from the run folders of a whole sign-off run (build/signoff/snostep)."""
import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from snostep import benches, measure, modelbench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def state_tables(folder):
    """S matrices of the states bench per (direction, state), from its S-parameter records."""
    tables = {}
    for direction in benches.DIRECTIONS:
        for state in benches.STATES:
            index = direction * len(benches.STATES) + state
            tables[(direction, state)] = measure.read_sp(folder / f"states_{index}.txt", len(benches.BAND))
    return tables


def finish(figure, axis, path, xlabel, ylabel, limits=(), columns=1):
    """Limit lines, labels, grid and legend of a one-axis figure, which is then written."""
    for limit in limits:
        axis.axhline(limit, color="k", linewidth=0.8)
    if xlabel:
        axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=columns)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def direction_panels():
    """A figure of one panel a direction over the ATT codes."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, direction in zip(axes, benches.DIRECTIONS):
        axis.set_title("RFA to RFB" if direction == 0 else "RFB to RFA")
        axis.set_xlabel("ATT code")
        axis.grid(alpha=0.3)
    return figure, axes


def finish_panels(figure, axes, path, ylabel):
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def per_state(tables_by_corner, relative, ylabel, path):
    """One panel a direction of a figure of each state at 2.4 GHz, one line a corner."""
    figure, axes = direction_panels()
    centre = benches.BAND.index(benches.CENTRE)
    for axis, direction in zip(axes, benches.DIRECTIONS):
        for corner, tables in tables_by_corner.items():
            s21 = np.array([benches.through(tables[(direction, state)], direction)[centre]
                            for state in benches.STATES])
            axis.plot(benches.STATES, relative(s21), marker=".", linewidth=0.8, label=corner)
    finish_panels(figure, axes, path, ylabel)


def attenuation_error(tables_by_corner, out):
    per_state(tables_by_corner, lambda s21: measure.relative_attenuation(s21) - 0.5 * np.arange(len(s21)),
              "attenuation error at 2.4 GHz (dB)", out / "attenuation_error.png")


def relative_phase(tables_by_corner, out):
    per_state(tables_by_corner, lambda s21: np.angle(s21 / s21[0], deg=True),
              "phase relative to code 0 at 2.4 GHz (deg)", out / "relative_phase.png")


def row_points(run, rows, corners):
    """{corner: {where: {row: value}}} of rows taken at several supply and temperature points of
    each corner, from the run's table of row values."""
    points = {}
    with open(run / "values.csv", newline="") as table:
        for record in csv.DictReader(table):
            if record["row"] in rows:
                corner, *where = record["where"].split()
                points.setdefault(corner, {}).setdefault(" ".join(where), {})[record["row"]] = float(record["value"])
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise measure.MeasureError(f"no {', '.join(rows)} rows in {run / 'values.csv'} for {', '.join(missing)}")
    return points


def point_figure(points, corners, series, path, ylabel, limits):
    """One column of markers a supply and temperature point of each corner; series holds
    (row, marker, colour, label)."""
    figure, axis = plt.subplots(figsize=(8, 3.4))
    labels = []
    for corner in corners:
        for where, values in sorted(points[corner].items()):
            position = len(labels)
            temp, vdd = (value.split("=")[1] for value in where.split())
            labels.append(f"{corner}\n{temp} C\n{vdd} V")
            for row, marker, colour, _ in series:
                axis.plot([position], [values[row]], marker, color=colour)
    for _, marker, colour, label in series:
        axis.plot([], [], marker, color=colour, label=label)
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, fontsize=6)
    finish(figure, axis, path, None, ylabel, limits)


def trimmed_gain(run, out):
    """Reference-state gain at the trimmed code at each supply and temperature point of each corner."""
    points = row_points(run, ("gain_fwd", "gain_rev"), CORNERS)
    point_figure(points, CORNERS, [("gain_fwd", "o", "C0", "RFA to RFB"), ("gain_rev", "s", "C1", "RFB to RFA")],
                 out / "trimmed_gain.png", "gain after trim at 2.4 GHz (dB)", (-0.75, 0.75))


def crossing_error(run, out):
    """RMS attenuation error, worse direction, at each crossing of supply and temperature."""
    corners = [corner for corner in CORNERS if corner != "ss_hot"]
    points = row_points(run, ("rms_error_crossings",), corners)
    point_figure(points, corners, [("rms_error_crossings", "o", "C0", "worse direction")],
                 out / "crossing_error.png", "RMS attenuation error at 2.4 GHz (dB)", (0.5,))


def return_loss(tables_by_corner, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, tables in tables_by_corner.items():
        worst = np.min([[measure.return_loss_db(tables[(d, s)][p, p]) for p in (0, 1)]
                        for d in benches.DIRECTIONS for s in benches.STATES], axis=(0, 1))
        reference = np.min([[measure.return_loss_db(tables[(d, 0)][p, p]) for p in (0, 1)]
                            for d in benches.DIRECTIONS], axis=(0, 1))
        line, = axis.plot(np.array(benches.BAND) / 1e9, worst, marker="o", label=f"{corner}, every state")
        axis.plot(np.array(benches.BAND) / 1e9, reference, linestyle="--", color=line.get_color(),
                  label=f"{corner}, reference state")
    finish(figure, axis, out / "return_loss.png", "frequency (GHz)", "worst return loss, RFA and RFB (dB)", (10,))


def compression(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    pattern = re.compile(r"^# (fwd|rev) pin (\S+) dBm pout \S+ dBm a time constant before its end, (\S+) dBm at its end$")
    for index, corner in enumerate(CORNERS):
        sweeps = {"fwd": ([], []), "rev": ([], [])}
        for line in (run / "p1db" / corner / "command.log").read_text().splitlines():
            match = pattern.match(line)
            if match:
                sweeps[match[1]][0].append(float(match[2]))
                sweeps[match[1]][1].append(float(match[3]))
        for label, (pin, pout) in sweeps.items():
            if not pin:
                raise measure.MeasureError(f"no {label} sweep in the p1db log at {corner}")
            axis.plot(pin, pout, marker=".", linestyle="-" if label == "fwd" else "--", color=f"C{index}",
                      label=f"{corner} {label}")
    finish(figure, axis, out / "compression.png", "available input power (dBm)", "output power (dBm)", (-8,), 2)


def noise_figure(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index, corner in enumerate(CORNERS):
        for direction, style in (("fwd", "-"), ("rev", "--")):
            data = measure.read_columns(run / "noise" / corner / f"noise_{direction}.txt", 2, len(benches.BAND))
            axis.plot(data[:, 0] / 1e9, measure.noise_figure_db(data[:, 1]), marker=".", linestyle=style,
                      color=f"C{index}", label=f"{corner} {direction}")
    finish(figure, axis, out / "noise_figure.png", "frequency (GHz)", "noise figure, reference state (dB)", (10,), 2)


def model_against_transistors(run, out):
    """Attenuation error of each state at 2.4 GHz from the model bench's own runs: the transistors'
    64-state records as lines, the model's tables as points."""
    figure, axes = direction_panels()
    centre = benches.BAND.index(benches.CENTRE)
    for corner in CORNERS:
        folder = run / "model" / corner
        transistors = state_tables(folder)
        for axis, direction in zip(axes, benches.DIRECTIONS):
            measured = np.array([benches.through(transistors[(direction, state)], direction)[centre]
                                 for state in benches.STATES])
            predicted = modelbench.read_table(folder / f"model_{modelbench.LABELS[direction]}.txt")[:, centre]
            ideal = 0.5 * np.arange(len(measured))
            line, = axis.plot(benches.STATES, measure.relative_attenuation(measured) - ideal, linewidth=0.8,
                              label=f"{corner} transistors")
            axis.plot(benches.STATES, measure.relative_attenuation(predicted) - ideal, ".", markersize=3,
                      color=line.get_color(), label=f"{corner} model")
    finish_panels(figure, axes, out / "model_against_transistors.png", "attenuation error at 2.4 GHz (dB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/snostep/spec")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    run = Path(args.run)
    tables_by_corner = {corner: state_tables(run / "states" / corner) for corner in CORNERS}
    attenuation_error(tables_by_corner, out)
    relative_phase(tables_by_corner, out)
    return_loss(tables_by_corner, out)
    compression(run, out)
    trimmed_gain(run, out)
    crossing_error(run, out)
    noise_figure(run, out)
    model_against_transistors(run, out)


if __name__ == "__main__":
    main()
