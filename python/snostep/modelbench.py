"""The model bench: the model's predictions beside the transistors' figures at the same corner."""
import sys
from pathlib import Path

import numpy as np

from snostep import benches, cells, harness, measure, model, trim
from snostep.benches import say

BAND = benches.BAND
CENTRE = BAND.index(benches.CENTRE)
DIRECTIONS = benches.DIRECTIONS
LABELS = {0: "fwd", 1: "rev"}


def netlist_of(corner):
    return cells.cut(Path(corner.netlist).read_text(), harness.TOP.read_text())


def reference_gains(passive, stage):
    """Reference-state gain at 2.4 GHz, forward and reverse, in dB."""
    index = list(passive.frequency).index(benches.CENTRE)
    return tuple(float(measure.db(model.through_table(passive, direction, stage, [0])[..., 0, index]))
                 for direction in DIRECTIONS)


def model_trim(corner, netlist):
    """The production trim on the model: the cells at 27 C and 1.8 V, the gain stage at the probe codes."""
    passive, _ = cells.passive(corner, netlist, "model_cells_trim", [benches.CENTRE], harness.TRIM_TEMP, harness.TRIM_VDD)
    probes, _ = cells.gain_stage(corner, netlist, "model_amp_trim", [benches.CENTRE], trim.PROBES,
                                 harness.TRIM_TEMP, harness.TRIM_VDD)
    return trim.run(lambda code: reference_gains(passive, probes[code]), trim.dac_base())


def figures(tables):
    """RMS error, RMS phase and smallest step of each direction's 64-state table over the band."""
    return {direction: {"error": float(measure.rms_error_db(table[:, CENTRE])),
                        "phase": float(measure.rms_phase_deg(table[:, CENTRE])),
                        "step": measure.min_step_db(table[:, benches.MONOTONIC]),
                        "gain": float(measure.db(table[0, CENTRE]))}
            for direction, table in tables.items()}


def write_table(path, table):
    """One row a state, the real and imaginary parts of S21 at each frequency of the band."""
    np.savetxt(path, np.column_stack([table.real, table.imag]))


def read_table(path):
    data = measure.read_columns(path, 2 * len(BAND), len(model.STATES))
    return data[:, :len(BAND)] + 1j * data[:, len(BAND):]


def run(corner):
    netlist = netlist_of(corner)

    # transistors
    code = benches.trim_search(corner, "_transistors")
    result = benches.state_runs(corner, code)
    transistors = figures({direction: benches.through_table(result, direction) for direction in DIRECTIONS})
    noise_transistors = benches.noise_figures(corner)

    # model
    trimmed = model_trim(corner, netlist)
    passive, _ = cells.passive(corner, netlist, "model_cells", BAND)
    stage, _ = cells.gain_stage(corner, netlist, "model_amp", BAND, sorted({trimmed.code, trim.NOMINAL}))
    noise, misfit = cells.gain_stage_noise(corner, netlist, "model_noise", benches.CENTRE, trim.NOMINAL)
    tables = {direction: model.through_table(passive, direction, stage[trimmed.code]) for direction in DIRECTIONS}
    predicted = figures(tables)
    noise_model = {direction: float(model.noise_figure_db(passive, direction, stage[trim.NOMINAL], noise, CENTRE))
                   for direction in DIRECTIONS}

    # the model's tables beside the transistors' records, for the datasheet
    for direction, table in tables.items():
        write_table(corner.folder / f"model_{LABELS[direction]}.txt", table)

    # side by side
    say("trim_code", trimmed.code)
    say("trim_exact", trimmed.exact)
    if trimmed.clamped:
        say("trim_clamped", 1)
    for direction in DIRECTIONS:
        label = LABELS[direction]
        say(f"rms_error_{label}_db", predicted[direction]["error"])
        say(f"rms_error_{label}_transistors_db", transistors[direction]["error"])
        say(f"agreement_{label}_db", abs(predicted[direction]["error"] - transistors[direction]["error"]))
        say(f"rms_phase_{label}_deg", predicted[direction]["phase"])
        say(f"rms_phase_{label}_transistors_deg", transistors[direction]["phase"])
        say(f"min_step_{label}_db", predicted[direction]["step"])
        say(f"min_step_{label}_transistors_db", transistors[direction]["step"])
        say(f"gain_{label}_db", predicted[direction]["gain"])
        say(f"gain_{label}_transistors_db", transistors[direction]["gain"])
        say(f"nf_{label}_db", noise_model[direction])
        say(f"nf_{label}_transistors_db", noise_transistors[direction])
    say("noise_fit_misfit", misfit)
    say("agreement_db", max(abs(predicted[d]["error"] - transistors[d]["error"]) for d in DIRECTIONS))
    say("rms_error_db", max(predicted[d]["error"] for d in DIRECTIONS))
    say("rms_error_transistors_db", max(transistors[d]["error"] for d in DIRECTIONS))
    say("rms_phase_deg", max(predicted[d]["phase"] for d in DIRECTIONS))
    say("rms_phase_transistors_deg", max(transistors[d]["phase"] for d in DIRECTIONS))
    say("nf_db", max(noise_model.values()))
    say("nf_transistors_db", max(noise_transistors.values()))


def main():
    return harness.exit_status(lambda: run(harness.Corner()))


if __name__ == "__main__":
    sys.exit(main())
