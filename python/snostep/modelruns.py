"""Long runs of the model outside sign-off: resistor mismatch samples and Touchstone files of every state."""
import argparse
import dataclasses
import os
import sys
import tomllib

import numpy as np
import skrf

from snostep import benches, cells, corners, harness, measure, model, modelbench, trim

CONFIGURATION = corners.ROOT / "signoff" / "snostep.toml"
# ngspice settings of signoff's start-up file, so that hand runs read as the sign-off runs do
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
SEED = 20261219
TOUCHSTONE_BAND = np.linspace(2.0e9, 2.8e9, 81)


class HandCorner(harness.Corner):
    """A named corner of the project, run in its own folder, with the netlist that the rows sign: the
    library cells' schematics, or a cell's extraction where the configuration gives one, and the
    model files that the configuration includes."""

    def __init__(self, name, folder):
        entry = corners.corners().get(name)
        if entry is None:
            raise SystemExit(f"unknown corner {name}")
        configuration = tomllib.loads(CONFIGURATION.read_text())
        includes = [corners.ROOT / os.path.expandvars(path) for path in configuration.get("spice", {}).get("include", [])]
        self.name = name
        self.header = corners.header(name) + "".join(f".include {path}\n" for path in includes)
        self.folder = folder
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        folder.mkdir(parents=True, exist_ok=True)
        library = configuration["library"]
        given = {cell["name"]: cell for cell in configuration.get("cell", [])}
        files = [given.get(cell, {}).get("extracted") or library["schematic"].format(cell=cell) for cell in library["cells"]]
        files += [cell["netlist"] for cell in given.values() if "netlist" in cell]
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("\n".join((corners.ROOT / path).read_text() for path in files))
        (folder / ".spiceinit").write_text("\n".join(START_UP) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)


def at_trim(corner):
    return corner.temp == harness.TRIM_TEMP and corner.vdd == harness.TRIM_VDD


def sampled_cells(passive, altered, deviations, bars):
    """The cells with their pads under mismatch: each pad's S matrices with a leading sample axis."""
    pads = []
    for pad in passive.pads:
        columns = [k for k, bar in enumerate(bars) if bar.owner == pad.name]
        sensitivities = [(*altered[pad.name, position], cells.STEP) for position in range(len(columns))]
        pads.append(model.Pad(pad.name, pad.bit, pad.ends, model.perturbed(pad.s, sensitivities, deviations[:, columns])))
    return dataclasses.replace(passive, pads=pads)


def sampled_stage(stage, altered, deviations, bars, owner, code):
    columns = [k for k, bar in enumerate(bars) if bar.owner == owner]
    sensitivities = [(*altered[bars[k].name, code], cells.STEP) for k in columns]
    return model.perturbed(stage[code], sensitivities, deviations[:, columns])


def summary(name, values, unit):
    values = np.asarray(values)
    low, middle, high = np.percentile(values, [1, 50, 99])
    unit = f" {unit}" if unit else ""
    print(f"{name}: mean {values.mean():.4f}{unit}, sigma {values.std(ddof=1):.4f}, least {values.min():.4f}, "
          f"1 % {low:.4f}, median {middle:.4f}, 99 % {high:.4f}, most {values.max():.4f}")


def mismatch(count, corner_name, seed):
    corner = HandCorner(corner_name, corners.ROOT / "build" / "model-mismatch")
    netlist = modelbench.netlist_of(corner)
    owner = netlist.gain_bars[0].owner
    bars = [bar for pad in netlist.pads for bar in pad.bars] + netlist.gain_bars
    coefficient = cells.mismatch_coefficient()
    sigmas = model.mismatch_sigma(coefficient, [bar.width for bar in bars], [bar.length for bar in bars])
    deviations = model.mismatch_draw(sigmas, count, seed)

    # cells once, with one run for each bar raised by a step
    passive, altered = cells.passive(corner, netlist, "cells", benches.BAND, bars=True)
    stage, stage_altered = cells.gain_stage(corner, netlist, "amp", benches.BAND, trim.CODES, bars=True)
    if at_trim(corner):
        trim_passive, trim_altered, probes, probes_altered = passive, altered, stage, stage_altered
    else:
        trim_passive, trim_altered = cells.passive(corner, netlist, "cells_trim", benches.BAND, harness.TRIM_TEMP,
                                                   harness.TRIM_VDD, bars=True)
        probes, probes_altered = cells.gain_stage(corner, netlist, "amp_trim", benches.BAND, trim.PROBES,
                                                  harness.TRIM_TEMP, harness.TRIM_VDD, bars=True)

    # trim of each sample
    sampled = sampled_cells(passive, altered, deviations, bars)
    trim_sampled = sampled_cells(trim_passive, trim_altered, deviations, bars)
    centre = benches.BAND.index(benches.CENTRE)
    gains = {}
    for code in trim.PROBES:
        amp = sampled_stage(probes, probes_altered, deviations, bars, owner, code)
        gains[code] = [measure.db(model.through_table(trim_sampled, direction, amp, [0])[:, 0, centre])
                       for direction in benches.DIRECTIONS]
    base = trim.dac_base()
    trims = [trim.run(lambda code: (gains[code][0][k], gains[code][1][k]), base) for k in range(count)]
    codes = np.array([result.code for result in trims])

    # 64 states of each sample at its own code
    amps = np.array([sampled_stage(stage, stage_altered, deviations, bars, owner, code) for code in trim.CODES])
    amp = amps[codes, np.arange(count)]
    errors, steps = [], []
    for direction in benches.DIRECTIONS:
        tables = model.through_table(sampled, direction, amp)
        errors.append([measure.rms_error_db(table[:, centre]) for table in tables])
        steps.append([measure.min_step_db(table[:, benches.MONOTONIC]) for table in tables])
    errors, steps = np.max(errors, axis=0), np.min(steps, axis=0)

    # nominal
    nominal = nominal_figures(passive, stage, trim_passive, probes, base)

    print(f"model, resistor mismatch at {corner_name}: {count} samples, seed {seed}, {len(bars)} res_generic_po bars, "
          f"sigma {coefficient:g}/sqrt(w l) from the kit")
    print(f"runs in {corner.folder}")
    print(f"nominal: trim code {nominal[0]}, RMS error {nominal[1]:.4f} dB, smallest step {nominal[2]:.4f} dB")
    summary("RMS error, worse direction, 2.4 GHz", errors, "dB")
    summary("smallest step, both directions, 2.2, 2.4 and 2.6 GHz", steps, "dB")
    print(f"samples with a step below 0 dB: {np.sum(steps < 0)} of {count}")
    exact = np.array([result.exact for result in trims])
    summary("trim, exact code", exact, "")
    histogram = ", ".join(f"{code}: {np.sum(codes == code)}" for code in trim.CODES if np.any(codes == code))
    print(f"trim codes: {histogram}")
    spare = np.mean((codes >= 1) & (codes <= 14))
    print(f"share of samples trimmed with a code to spare (1 to 14): {100 * spare:.1f} %")


def nominal_figures(passive, stage, trim_passive, probes, base):
    trimmed = trim.run(lambda code: modelbench.reference_gains(trim_passive, probes[code]), base)
    predicted = modelbench.figures({direction: model.through_table(passive, direction, stage[trimmed.code])
                                    for direction in benches.DIRECTIONS})
    return (trimmed.code, max(figure["error"] for figure in predicted.values()),
            min(figure["step"] for figure in predicted.values()))


def touchstone(corner_name):
    out = corners.ROOT / "build" / "touchstone"
    out.mkdir(parents=True, exist_ok=True)
    corner = HandCorner(corner_name, corners.ROOT / "build" / "touchstone-runs")
    netlist = modelbench.netlist_of(corner)
    trimmed = modelbench.model_trim(corner, netlist)
    passive, _ = cells.passive(corner, netlist, "cells", TOUCHSTONE_BAND)
    stage, _ = cells.gain_stage(corner, netlist, "amp", TOUCHSTONE_BAND, [trimmed.code])
    frequency = skrf.Frequency.from_f(TOUCHSTONE_BAND, unit="hz")
    written = 0
    for direction in benches.DIRECTIONS:
        s = model.macro_s(passive, direction, stage[trimmed.code])
        for state in model.STATES:
            network = skrf.Network(frequency=frequency, s=s[state], z0=model.Z0,
                                   name=f"snostep_dir{direction}_state{state:02d}")
            network.comments = (f"snostep model at {corner_name}, DIR={direction}, ATT={state}, TRIM={trimmed.code}; "
                                "port 1 is RFA and port 2 is RFB")
            network.write_touchstone(dir=out, skrf_comment=False)
            written += 1
    print(f"model at {corner_name}, trim code {trimmed.code}: {written} Touchstone files, "
          f"{TOUCHSTONE_BAND[0] / 1e9:g} to {TOUCHSTONE_BAND[-1] / 1e9:g} GHz, in {out}")
    reference = {direction: model.macro_s(passive, direction, stage[trimmed.code], [0])[0] for direction in benches.DIRECTIONS}
    for direction in benches.DIRECTIONS:
        through = reference[direction][:, 1, 0] if direction == 0 else reference[direction][:, 0, 1]
        index = int(np.argmin(np.abs(TOUCHSTONE_BAND - benches.CENTRE)))
        print(f"DIR={direction}, reference state at 2.4 GHz: gain {measure.db(through[index]):.3f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["mismatch", "touchstone"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.run == "mismatch":
        return harness.exit_status(lambda: mismatch(args.samples, args.corner, args.seed))
    return harness.exit_status(lambda: touchstone(args.corner))


if __name__ == "__main__":
    sys.exit(main())
