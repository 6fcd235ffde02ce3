"""The attenuator core's budgets in the reference state, on its extraction and on its schematic."""
import re
import sys
from pathlib import Path

import numpy as np

from snostep import cells, harness, measure, model
from snostep.benches import say

BAND = np.linspace(2.2e9, 2.6e9, 41)
CENTRE = 2.4e9
SPICE = harness.ROOT / "spice"
SCHEMATIC = [SPICE / f"{cell}.spice" for cell in ("sw", "pad_t", "pad_pi", "arm", "core")]
PORT = SPICE / "port.spice"
PINS = ("rfa", "rfb", "ain", "aout")
# attenuation 0, forward: arms ai and bo conduct, bi and ao are open
GATES = {"a0": 0, "a1": 0, "a2": 0, "a3": 0, "a3b": 1, "a4": 0, "a4b": 1, "a5": 0, "a5b": 1,
         "ai": 1, "aib": 0, "bo": 1, "bob": 0, "bi": 0, "bib": 1, "ao": 0, "aob": 1}
SERIES = re.compile(r"^series_ohm = (\S+)$", re.MULTILINE)


# decks

def core_line(instance, ports, pins):
    nodes = {**pins, "vsw": "vsw", "vss": "0", **{gate: "high" if level else "0" for gate, level in GATES.items()}}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"the core has ports {', '.join(missing)} that the bench does not drive")
    return f"{instance} {' '.join(nodes[port] for port in ports)} core"


def terminated(node):
    return [f"vdrive_{node} drive_{node} 0 dc 0 ac 0", f"rdrive_{node} drive_{node} {node} 50"]


def bench_deck(ports, core, name):
    """The core in the reference state three times: alone between 50 ohm ports at its four pins, between
    the two port inductors with 50 ohm ports outside them, and carrying 1 mA at DC from RFA into AIN
    held at 0 V. Beside them each cell of the core between 50 ohm ports of its own, gates at VSW or
    at ground, and each signal net's loads on a port of their own. Three runs drive the pins, RFA,
    RFB and AOUT, of both copies, and two drive every cell from its a port and then its b port."""
    lines = [core.definitions, "vvsw vsw 0 dc {vdd}", "vhigh high 0 dc {vdd}"]

    # whole core
    lines.append(core_line("xalone", ports, {pin: pin for pin in PINS}))
    lines += ["xport_a rfa_l core_a 0 port", "xport_b rfb_l core_b 0 port"]
    lines.append(core_line("xwith", ports, {"rfa": "core_a", "rfb": "core_b", "ain": "ain_l", "aout": "aout_l"}))
    lines += ["iseries 0 rfa_dc dc 1m", "vseries ain_dc 0 dc 0"]
    lines.append(core_line("xseries", ports, {pin: f"{pin}_dc" for pin in PINS}))
    pins = [*PINS, *(f"{pin}_l" for pin in PINS)]
    for pin in pins:
        lines += terminated(pin)

    # cells
    instances = []
    for cell, state in cell_states(core):
        instance = f"{cell.name}_{state}"
        wiring = {"a": f"{instance}_a", "b": f"{instance}_b", "vsw": "vsw", "vss": "0"}
        wiring.update((port, "vsw" if cells.CONTROLS[port] == bool(state) else "0")
                      for port in cell.ports if port in cells.CONTROLS)
        lines.append(cell.line(instance, wiring))
        instances.append(instance)
    loads = []
    for net, parts in load_groups(core).items():
        lines += [cells.renamed(part, net, f"load_{net}") for part in parts]
        loads.append(f"load_{net}")
    ends = {end: [f"{instance}_{end}" for instance in instances] for end in "ab"}
    ends["a"] += loads
    for node in ends["a"] + ends["b"]:
        lines += terminated(node)

    # runs
    sweep = f"ac lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}"
    control = ["save v(rfa_dc) i(vseries)", "op", "let series = v(rfa_dc) / i(vseries)",
               'echo "series_ohm = $&series"', "destroy all", "save " + " ".join(f"v({node})" for node in pins)]
    everything = pins + ends["a"] + ends["b"]
    for pin in ("rfa", "rfb", "aout"):
        driven = {pin, f"{pin}_l"}
        control += [f"alter vdrive_{node} acmag={2 if node in driven else 0}" for node in everything]
        control += [sweep, f"wrdata {name}_{pin}.txt " + " ".join(f"v({node})" for node in pins), "destroy all"]
    control.append("save " + " ".join(f"v({node})" for node in ends["a"] + ends["b"]))
    for end, other in ("a", "b"), ("b", "a"):
        control += [f"alter vdrive_{node} acmag=0" for node in pins + ends[other]]
        control += [f"alter vdrive_{node} acmag=2" for node in ends[end]]
        control.append(sweep)
        control += [f"wrdata {name}_{instance}_{end}.txt v({instance}_a) v({instance}_b)" for instance in instances]
        if end == "a":
            control += [f"wrdata {name}_{node}.txt v({node})" for node in loads]
        control.append("destroy all")
    return "\n".join(lines), "\n".join(control)


def cell_states(core):
    """Each pad in its reference state and each arm both open and conducting."""
    return [(pad, 0) for pad in core.pads] + [(arm, state) for arm in core.arms for state in (0, 1)]


def load_groups(core):
    groups = {}
    for part in core.loads:
        cells.add_load(groups, part, part.nodes)
    return groups


# figures

def pi_equivalent(s, frequency):
    """Series resistance and the shunt capacitance at each end of a two-port's pi equivalent,
    Y = [[Ya + Ys, -Ys], [-Ys, Yb + Ys]]."""
    y = model.y_from_s(s)
    series = -(y[..., 0, 1] + y[..., 1, 0]) / 2
    omega = 2 * np.pi * frequency
    return np.real(1 / series), np.imag(y[..., 0, 0] - series) / omega, np.imag(y[..., 1, 1] - series) / omega


def driving_capacitance(s, end, frequency):
    """Capacitance into one end of a two-port with its other end grounded."""
    y = model.y_from_s(s)
    return np.imag(y[..., end, end]) / (2 * np.pi * frequency)


def label(cell):
    return cell.name[1:] if cell.name.startswith("x") else cell.name


def read(folder, name, core):
    """The whole core's pin voltages of each drive, and the cells as model.Cells in the core's nets."""
    voltages = {pin: dict(zip([*PINS, *(f"{p}_l" for p in PINS)], cells.read_voltages(folder / f"{name}_{pin}.txt", 8, BAND)))
                for pin in ("rfa", "rfb", "aout")}

    def driven(cell, state):
        return cells.read_driven(folder / f"{name}_{cell.name}_{state}", BAND)

    pads = [model.Pad(pad.name, pad.bit, pad.ends, np.array([driven(pad, 0)] * 2)) for pad in core.pads]
    arms = [model.Arm(arm.name, arm.ends, np.array([driven(arm, 0), driven(arm, 1)])) for arm in core.arms]
    loads = {net: model.admittance(cells.read_one_port(folder / f"{name}_load_{net}.txt", BAND))
             for net in load_groups(core)}
    return voltages, model.Cells(BAND, 0.0, pads, arms, loads)


def cascade_s21(parts, start, stop):
    """S21 between 50 ohm ports of the cells' cascade from start to stop in the reference state: each
    net's loads and open arms across it, the open arms' far ends grounded."""
    steps = model.route(parts, 0)
    nets = [step[1] if step[0] == "net" else None for step in steps]
    matrices = []
    for step in steps[nets.index(start):nets.index(stop) + 1]:
        if step[0] == "net":
            matrices.append(model.shunt(model.net_admittance(parts, step[1], 0)))
        elif step[0] == "pad":
            matrices.append(model.abcd_from_s(step[1].s[0]))
        elif step[0] == "arm":
            s = step[1].s[1]
            matrices.append(model.abcd_from_s(model.flipped(s) if step[2] else s))
        else:
            raise ValueError(f"the path from {start} to {stop} crosses the gain stage")
    return model.transmission(model.cascade(matrices))


def figures(prefix, log, voltages, parts, core):
    centre = int(np.argmin(np.abs(BAND - CENTRE)))

    def at_centre(value):
        return float(np.asarray(value)[centre])

    def say_db(name, value):
        say(f"{prefix}_{name}", at_centre(measure.db(value)))

    # whole core, alone and with the port inductors
    found = SERIES.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"{prefix}: the run printed no series resistance")
    say(f"{prefix}_series_dc_ohm", float(found[0]))
    into, out = voltages["rfa"]["ain"], voltages["aout"]["rfb"]
    into_matched, out_matched = voltages["rfa"]["ain_l"], voltages["aout"]["rfb_l"]
    say_db("s21_rfa_ain_db", into)
    say_db("s21_aout_rfb_db", out)
    say_db("s21_rfa_ain_inductor_db", into_matched)
    say_db("s21_aout_rfb_inductor_db", out_matched)
    say(f"{prefix}_passive_loss_db", -at_centre(measure.db(into_matched) + measure.db(out_matched)))
    for pin in ("rfa", "rfb"):
        for suffix, node in (("", pin), ("_inductor", f"{pin}_l")):
            worst = float(np.min(measure.return_loss_db(voltages[pin][node] - 1)))
            say(f"{prefix}_return_loss_{pin}{suffix}_db", worst)

    # each cell's pi equivalent at 2.4 GHz
    mid, (ain, aout) = parts.mid, parts.amp_ports
    closed, _ = parts.arm(mid, ain)
    open_arms = [(parts.arm(aout, mid)[0], mid), (parts.arm("rfb", ain)[0], ain)]
    series_total, shunt_pads = 0.0, 0.0
    for pad in parts.pads:
        series, shunt_a, shunt_b = (at_centre(value) for value in pi_equivalent(pad.s[0], BAND))
        say(f"{prefix}_{label(pad)}_series_ohm", series)
        say(f"{prefix}_{label(pad)}_shunt_a_ff", shunt_a * 1e15)
        say(f"{prefix}_{label(pad)}_shunt_b_ff", shunt_b * 1e15)
        series_total += series
        shunt_pads += shunt_a + shunt_b
    for arm in parts.arms:
        state = 1 if arm is closed or arm is parts.arm(aout, "rfb")[0] else 0
        series, shunt_a, shunt_b = (at_centre(value) for value in pi_equivalent(arm.s[state], BAND))
        say(f"{prefix}_{label(arm)}_series_ohm", series)
        say(f"{prefix}_{label(arm)}_shunt_a_ff", shunt_a * 1e15)
        say(f"{prefix}_{label(arm)}_shunt_b_ff", shunt_b * 1e15)
        loss = 1 / np.abs(arm.s[state][:, 1, 0])
        say_db(f"{label(arm)}_loss_db" if state else f"{label(arm)}_isolation_db", loss)
    series_closed, shunt_a, shunt_b = (at_centre(value) for value in pi_equivalent(closed.s[1], BAND))
    shunt_closed = shunt_a + shunt_b
    shunt_open = 0.0
    for arm, net in open_arms:
        load = at_centre(driving_capacitance(arm.s[0], arm.ends.index(net), BAND))
        say(f"{prefix}_{label(arm)}_load_{net}_ff", load * 1e15)
        shunt_open += load
    shunt_loads = sum(at_centre(np.imag(parts.loads.get(net, np.zeros(len(BAND))))) / (2 * np.pi * CENTRE)
                      for net in ["rfa", *(pad.ends[1] for pad in parts.pads), ain])

    # totals along the path from RFA to AIN
    say(f"{prefix}_path_series_ohm", series_total + series_closed)
    say(f"{prefix}_pads_shunt_ff", shunt_pads * 1e15)
    say(f"{prefix}_arm_closed_shunt_ff", shunt_closed * 1e15)
    say(f"{prefix}_arms_open_shunt_ff", shunt_open * 1e15)
    say(f"{prefix}_loads_shunt_ff", shunt_loads * 1e15)
    say(f"{prefix}_path_shunt_ff", (shunt_pads + shunt_closed + shunt_open + shunt_loads) * 1e15)

    # the cells' cascade against the whole core
    errors = []
    for start, stop, whole in ("rfa", ain, into), (aout, "rfb", out):
        cascaded = cascade_s21(parts, start, stop)
        say_db(f"cascade_s21_{start}_{stop}_db", cascaded)
        errors.append(abs(at_centre(measure.db(cascaded) - measure.db(whole))))
    say(f"{prefix}_cascade_error_db", max(errors))
    if core.definitions:
        say(f"{prefix}_cut_coupling_ff", core.coupling * 1e15)


def run_netlist(corner, prefix, files):
    library = cells.subcircuits("\n".join(Path(path).read_text() for path in files))
    core = cells.core_cells(library)
    if len(core.arms) != 4 or not core.pads:
        raise ValueError(f"{prefix}: the core holds {len(core.pads)} pads and {len(core.arms)} arms")
    core.pads = cells.chain(core.pads)
    body, control = bench_deck(library["core"].ports, core, prefix)
    includes = "\n".join(f".include {path}" for path in files)
    text = f"{prefix} core budgets\n{corner.models()}\n{includes}\n{body}\n.control\nset num_threads=1\n{control}\nquit\n.endc\n.end\n"
    log = harness.run(corner.folder, prefix, text)
    voltages, parts = read(corner.folder, prefix, core)
    figures(prefix, log, voltages, parts, core)


def run(corner):
    """The extraction's figures where the signed netlist holds the core's extraction, then the
    schematic's from spice/."""
    if not PORT.is_file():
        raise ValueError(f"{PORT}: no port inductor subcircuit")
    if cells.drawn(cells.subcircuits(Path(corner.netlist).read_text())):
        run_netlist(corner, "extracted", [corner.netlist, PORT])
    schematic = corner.folder / "schematic.spice"
    schematic.write_text("\n".join(path.read_text() for path in SCHEMATIC))
    run_netlist(corner, "schematic", [schematic, PORT])


def main():
    return harness.exit_status(lambda: run(harness.Corner()))


if __name__ == "__main__":
    sys.exit(main())
