"""Command benches and post scripts of the sign-off configuration."""
import argparse
import concurrent.futures
import math
import sys

import numpy as np

from snostep import funcdeck, harness, measure, posts, trim

BAND = [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9]
CENTRE = 2.4e9
MONOTONIC = [0, 2, 4]
STATES = range(64)
DIRECTIONS = (0, 1)


def say(name, value):
    print(f"{name} = {value:.6g}")


# AC two-port runs

def lin_sweep(frequencies):
    return f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}"


def ac_runs(corner, name, runs, sweep, points=None, temp=None, vdd=None, probes=()):
    """One deck of two-port runs over one sweep command ("ac ..."). runs is a list of (tag, pins).
    Returns {tag: S matrix per frequency}. Without probes each run is one S-parameter analysis, which
    drives both ports from a single operating point. With probes each run is driven from port A and
    from port B by AC analyses, and {tag: {port: probe voltages}} of the inner nets is returned too."""
    vdd = corner.vdd if vdd is None else vdd
    if not sweep.startswith("ac "):
        raise ValueError(f"not an ac sweep: {sweep}")
    nets = " ".join(f"v({net})" for net in ("rfa", "rfb", *probes))
    control = [] if not probes else [f"save {nets}"]
    for index, (_, pins) in enumerate(runs):
        control += harness.alter_lines(pins, vdd)
        if not probes:
            control += ["sp" + sweep[2:], f"wrdata {name}_{index}.txt s_1_1 s_2_1 s_1_2 s_2_2", "destroy all"]
            continue
        for port, other in (("a", "b"), ("b", "a")):
            control += [f"alter vs{port} acmag=2", f"alter vs{other} acmag=0", sweep,
                        f"wrdata {name}_{index}_{port}.txt {nets}", "destroy all"]
    text = harness.deck(f"{name} two-port runs", corner.models(temp, vdd), corner.netlist,
                        harness.two_port_body(vdd, runs[0][1], sp_ports=not probes), "\n".join(control))
    harness.run(corner.folder, name, text)
    result, inner = {}, {}
    for index, (tag, _) in enumerate(runs):
        if not probes:
            result[tag] = measure.read_sp(corner.folder / f"{name}_{index}.txt", points)
            continue
        _, (a1, a2, *a_probes) = measure.read_ac(corner.folder / f"{name}_{index}_a.txt", 2 + len(probes), points)
        _, (b1, b2, *b_probes) = measure.read_ac(corner.folder / f"{name}_{index}_b.txt", 2 + len(probes), points)
        result[tag] = measure.sparams(a1, a2, b1, b2)
        inner[tag] = {"a": a_probes, "b": b_probes}
    return (result, inner) if probes else result


def through(s, direction):
    """Transmission in the direction that DIR selects."""
    return s[1, 0] if direction == 0 else s[0, 1]


def reference_runs(codes):
    return [((code, direction), harness.levels(0, direction, code)) for code in codes for direction in DIRECTIONS]


def reference_gains(corner, name, codes, temp=None, vdd=None):
    """Reference-state gain at 2.4 GHz, forward and reverse, for each code, from one deck."""
    result = ac_runs(corner, name, reference_runs(codes), lin_sweep([CENTRE]), 1, temp, vdd)
    return {code: tuple(float(measure.db(through(result[(code, d)], d))[0]) for d in DIRECTIONS) for code in codes}


def gain_shares(corner, name, codes):
    """Reference-state gain at 2.4 GHz for each code, split into its parts, by direction: the path
    from the input port to AIN (against the incident wave), the amplifier from AIN to AOUT in the
    circuit, and the path from AOUT to the output port. The three add up to S21 in dB."""
    result, inner = ac_runs(corner, name, reference_runs(codes), lin_sweep([CENTRE]), 1,
                            probes=("xdut.ain", "xdut.aout"))
    shares = {}
    for code in codes:
        for direction in DIRECTIONS:
            ain, aout = inner[(code, direction)]["a" if direction == 0 else "b"]
            # a 2 V open-circuit source makes a 1 V incident wave, so the output port's voltage is S21
            s21 = through(result[(code, direction)], direction)
            shares[code, direction] = {
                "gain": float(measure.db(s21)[0]),
                "path_in": float(measure.db(ain)[0]),
                "amp": float(measure.db(aout / ain)[0]),
                "path_out": float(measure.db(s21 / aout)[0]),
            }
    return shares


def trim_search(corner, suffix=""):
    """The production trim at 27 C and 1.8 V, at this corner's process and mismatch sample. Its
    figures are printed with the suffix after their names."""
    probes = reference_gains(corner, "trim_probes", trim.PROBES, harness.TRIM_TEMP, harness.TRIM_VDD)
    trimmed = trim.run(lambda code: probes[code], trim.dac_base())
    say(f"trim_code{suffix}", trimmed.code)
    say(f"trim_exact{suffix}", trimmed.exact)
    say(f"trim_slope{suffix}_db_per_neper", trimmed.slope_db_per_neper)
    if trimmed.clamped:
        say(f"trim_clamped{suffix}", 1)
    return trimmed.code


# benches

def state_runs(corner, code):
    """S matrices of the 64 states in both directions at one code over the band: {(direction, state): S}."""
    runs = [((direction, state), harness.levels(state, direction, code))
            for direction in DIRECTIONS for state in STATES]
    return ac_runs(corner, "states", runs, lin_sweep(BAND), len(BAND))


def through_table(result, direction):
    """Transmission of each state in the direction that DIR selects: rows are states, columns the band."""
    return np.array([through(result[(direction, state)], direction) for state in STATES])


def states(corner):
    code = trim_search(corner)
    result = state_runs(corner, code)
    centre = BAND.index(CENTRE)
    errors, phases, steps, losses, references = [], [], [], [], []
    for direction in DIRECTIONS:
        table = through_table(result, direction)
        errors.append(float(measure.rms_error_db(table[:, centre])))
        phases.append(float(measure.rms_phase_deg(table[:, centre])))
        steps.append(measure.min_step_db(table[:, MONOTONIC]))
        worst = min(float(np.min(measure.return_loss_db(result[(direction, state)][port, port])))
                    for state in STATES for port in (0, 1))
        losses.append(worst)
        label = "fwd" if direction == 0 else "rev"
        say(f"rms_error_{label}_db", errors[-1])
        say(f"rms_phase_{label}_deg", phases[-1])
        say(f"gain_{label}_db", float(measure.db(table[0, centre])))
        reference = result[(direction, 0)]
        references.append(min(float(np.min(measure.return_loss_db(reference[p, p]))) for p in (0, 1)))
        say(f"return_loss_ref_{label}_db", references[-1])
        attenuation = measure.relative_attenuation(table[:, centre])
        for bit in range(6):
            state = 1 << bit
            say(f"step_b{bit}_{label}_db", float(attenuation[state]))
            say(f"phase_b{bit}_{label}_deg", float(np.angle(table[state, centre] / table[0, centre], deg=True)))
    say("rms_error_db", max(errors))
    say("rms_phase_deg", max(phases))
    say("min_step_db", min(steps))
    say("return_loss_db", min(losses))
    say("return_loss_ref_db", min(references))


def mean(gains):
    return 0.5 * (gains[0] + gains[1])


def trim_bench(corner):
    code = trim_search(corner)
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c <= 15]
    at_trim = reference_gains(corner, "at_trim", sorted({0, trim.NOMINAL, 15, code, *neighbours}),
                              harness.TRIM_TEMP, harness.TRIM_VDD)
    say("trim_residual_db", mean(at_trim[code]))
    say("trim_step_db", max(abs(mean(at_trim[c]) - mean(at_trim[code])) for c in neighbours))
    say("trim_range_low_db", mean(at_trim[0]) - mean(at_trim[trim.NOMINAL]))
    say("trim_range_high_db", mean(at_trim[15]) - mean(at_trim[trim.NOMINAL]))
    shares = gain_shares(corner, "held", sorted({trim.NOMINAL, code}))
    forward, reverse = shares[code, 0]["gain"], shares[code, 1]["gain"]
    say("gain_fwd_db", forward)
    say("gain_rev_db", reverse)
    say("gain_diff_db", forward - reverse)
    say("gain_untrimmed_fwd_db", shares[trim.NOMINAL, 0]["gain"])
    say("gain_untrimmed_rev_db", shares[trim.NOMINAL, 1]["gain"])
    for direction, label in zip(DIRECTIONS, ("fwd", "rev")):
        for part in ("path_in", "amp", "path_out"):
            say(f"{part}_{label}_db", shares[code, direction][part])


def stability(corner):
    cases = [(direction, state) for direction in DIRECTIONS for state in (0, 63)]
    runs = [(case, harness.levels(case[1], case[0], 15)) for case in cases]
    result = ac_runs(corner, "mu", runs, "ac dec 20 10meg 20g")
    worst = math.inf
    for direction, state in cases:
        value = measure.mu_min(result[(direction, state)])
        say(f"mu_{'fwd' if direction == 0 else 'rev'}_state{state}", value)
        worst = min(worst, value)
    say("mu_min", worst)


# large signal

CYCLES = 5
EDGE = 1e-9
STEP = 10e-12  # 20 ps read 0.08 dB more compression than 10, 5 and 2 ps, which agree within 0.01 dB
TAU = 25e-9  # slowest bias time constant of the gain stage under drive, 22.9 ns measured at ss, -40 C
# the first held level starts from the small-signal bias and holds five time constants, and each later one starts
# from the settled bias of the level 2 dB below, so three are enough there; both windows end a level's hold,
# one time constant apart, so that their difference shows what is left of the settling
FIRST_HOLD = 5 * TAU
LATER_HOLD = 3 * TAU
SCAN_HOLD = 4e-9
EXTENSIONS = 2
OFFSETS_COMPRESSION = (0, 2, 4)
OFFSETS_EXPANSION = (-4, -2, 0)


def staircase(corner, name, pins, direction, powers_dbm, holds):
    """One transient at 2.4 GHz whose available input power steps through powers_dbm, level k
    held for holds(k) and reached with a 1 ns edge, so that the bias state carries over from one level
    to the next. The first level is small enough to leave the operating point as it is, so it is
    held only for its windows. Returns the output power in dBm of each level in two windows, one
    ending a time constant before the end of its hold (at mid-hold where the hold is shorter than
    two) and one at its end."""
    port, other = ("a", "b") if direction == 0 else ("b", "a")
    period = 1 / CENTRE
    points, windows, time = [], [], 0.0
    for index, power in enumerate(powers_dbm):
        amplitude = math.sqrt(8 * measure.Z0 * 1e-3 * 10 ** (power / 10))
        length = holds(index) if index else 2 * (CYCLES * period + 1e-9)
        early = length - TAU if length >= 2 * TAU else length / 2
        points += [(time + (EDGE if index else 0.0), amplitude), (time + length, amplitude)]
        windows.append((time + early - 0.5e-9 - CYCLES * period, time + length - 0.5e-9 - CYCLES * period))
        time += length
    table = ", ".join(f"{t:.6g}, {a:.6g}" for t, a in points)
    body = harness.two_port_body(corner.vdd, pins).replace(
        f"vs{port} s{port} 0 dc 0 ac 0",
        f"bs{port} s{port} 0 v = pwl(time, {table}) * sin({2 * math.pi * CENTRE:.9g} * time)")
    control = [f"save v(rf{other})", f"tran {STEP:g} {time:.6g} 0 {STEP:g}", f"wrdata {name}.txt v(rf{other})"]
    text = harness.deck(f"{name} power staircase", corner.models(), corner.netlist, body, "\n".join(control))
    harness.run(corner.folder, name, text)
    record, (signal,) = measure.read_tran(corner.folder / f"{name}.txt", 1)
    return [[measure.dbm(measure.tone(record, signal, CENTRE, start, CYCLES)[0]) for start in pair]
            for pair in windows]


def settled_holds(index):
    return FIRST_HOLD if index == 1 else LATER_HOLD


def settled_compression(corner, label, pins, direction, scan, offsets):
    """A fast scan of short holds finds where the gain has moved by 1 dB before the bias has
    settled. Settled staircases then hold levels about that point for five of the slowest bias
    time constants each, and those give the figure. The settled point lies up to 2.5 dB above the
    scan's where the current limits, because the gate bias rises under drive, at it where the drain
    swing limits, and below it where the off switches of the attenuator open up. Levels are added
    2 dB apart below or above until two neighbouring held levels bracket the 1 dB change, so that
    the point is never drawn from the small-signal level. Returns the scan's input 1 dB point, and
    the levels with their output power in the middle and at the end of each long hold."""
    early = staircase(corner, f"{label}_scan", pins, direction, scan, lambda index: SCAN_HOLD)
    guess, _ = measure.gain_change_point(scan, [end for _, end in early])
    first = [round(guess + offset, 2) for offset in offsets]
    reference, *outputs = staircase(corner, f"{label}_settled", pins, direction, [scan[0]] + first, settled_holds)
    held = dict(zip(first, outputs))

    def bracketed():
        change = [abs(held[level][1] - level - reference[1] + scan[0]) for level in sorted(held)]
        return change[0] < 1.0 <= max(change), change[0] >= 1.0

    for extension in range(1, EXTENSIONS + 1):
        found, below = bracketed()
        if found:
            break
        levels = sorted(held)
        more = [round(levels[0] - 4, 2), round(levels[0] - 2, 2)] if below else [round(levels[-1] + 2, 2), round(levels[-1] + 4, 2)]
        print(f"# {label}: the held levels do not bracket a 1 dB change, so {more[0]:g} and {more[1]:g} dBm are added")
        _, *outputs = staircase(corner, f"{label}_settled{extension}", pins, direction, [scan[0]] + more, settled_holds)
        held.update(zip(more, outputs))
    if not bracketed()[0]:
        raise measure.MeasureError(f"{label}: no two held levels bracket a 1 dB change of gain")
    levels = sorted(held)
    return guess, [scan[0]] + levels, [reference] + [held[level] for level in levels]


def p1db(corner):
    code = trim_search(corner)
    scan = [-25, -15, -12, -10, -8, -6, -4, -2, 0, 2, 4, 6]
    print(f"# the first level of each settled staircase is held for {FIRST_HOLD * 1e9:.0f} ns and each later one for "
          f"{LATER_HOLD * 1e9:.0f} ns, against {TAU * 1e9:.0f} ns for the slowest bias time constant")
    labels = {direction: "fwd" if direction == 0 else "rev" for direction in DIRECTIONS}
    # one ngspice a direction, side by side, because each record is long
    with concurrent.futures.ThreadPoolExecutor(len(DIRECTIONS)) as pool:
        runs = {direction: pool.submit(settled_compression, corner, f"p1db_{label}", harness.levels(0, direction, code),
                                       direction, scan, OFFSETS_COMPRESSION)
                for direction, label in labels.items()}
    for direction, label in labels.items():
        guess, levels, outputs = runs[direction].result()
        print(f"# {label}: 1 dB change at {guess:.2f} dBm in before the bias settles")
        for power, (middle, end) in zip(levels, outputs):
            print(f"# {label} pin {power:g} dBm pout {middle:.3f} dBm a time constant before its end, {end:.3f} dBm at its end")
        _, op_middle = measure.p1db(levels, [middle for middle, _ in outputs])
        ip, op = measure.p1db(levels, [end for _, end in outputs])
        say(f"op1db_{label}_early_dbm", op_middle)
        say(f"ip1db_{label}_dbm", ip)
        say(f"op1db_{label}_dbm", op)


def ip1db(corner):
    scan = [-10, 4, 8, 10, 12, 14, 16, 18, 20, 22]
    guess, levels, outputs = settled_compression(corner, "ip1db", harness.levels(63, 0, trim.NOMINAL), 0, scan,
                                                 OFFSETS_EXPANSION)
    print(f"# 1 dB change at {guess:.2f} dBm in before the bias settles")
    for power, (middle, end) in zip(levels, outputs):
        print(f"# pin {power:g} dBm pout {middle:.3f} dBm a time constant before its end, {end:.3f} dBm at its end")
    # the 31.5 dB state can expand rather than compress, as the off bypass switches open up
    point_middle, _ = measure.gain_change_point(levels, [middle for middle, _ in outputs])
    point, sign = measure.gain_change_point(levels, [end for _, end in outputs])
    print(f"# gain {'expands' if sign > 0 else 'compresses'} by 1 dB at {point:.2f} dBm in")
    say("att_ip1db_early_dbm", point_middle)
    say("att_ip1db_dbm", point)


def noise_figures(corner, code=trim.NOMINAL):
    """Reference-state noise figure at 2.4 GHz in each direction, from .noise of the macro between
    noiseless 50 ohm ports over the band: {direction: dB}. Each direction's spectrum stays in its
    record for the datasheet."""
    figures = {}
    centre = BAND.index(CENTRE)
    for direction in DIRECTIONS:
        label = "fwd" if direction == 0 else "rev"
        port, other = ("a", "b") if direction == 0 else ("b", "a")
        pins = harness.levels(0, direction, code)
        control = [f"noise v(rf{other}) vs{port} lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}",
                   "setplot noise1", f"wrdata noise_{label}.txt inoise_spectrum"]
        body = harness.SPARSE + "\n" + harness.two_port_body(corner.vdd, pins, noiseless=True).replace(
            f"vs{port} s{port} 0 dc 0 ac 0", f"vs{port} s{port} 0 dc 0 ac 1")
        text = harness.deck(f"noise {label}", corner.models(), corner.netlist, body, "\n".join(control))
        harness.run(corner.folder, f"noise_{label}", text)
        data = measure.read_columns(corner.folder / f"noise_{label}.txt", 2, len(BAND))
        if not np.allclose(data[:, 0], BAND):
            raise measure.MeasureError(f"noise_{label}.txt: not the band's frequencies")
        figures[direction] = float(measure.noise_figure_db(data[centre, 1]))
    return figures


def noise(corner):
    figures = noise_figures(corner)
    for direction in DIRECTIONS:
        say(f"nf_{'fwd' if direction == 0 else 'rev'}_db", figures[direction])
    say("nf_db", max(figures.values()))


# whole circuit

def function(corner, bench):
    """The function run of funcdeck.py, one ngspice a direction side by side, each from its own power-up."""
    def run(reverse, label):
        text = harness.deck(f"{bench} {label}", corner.models(), corner.netlist, funcdeck.circuit(bench, reverse),
                            funcdeck.control(bench, label))
        harness.run(corner.folder, f"{bench}_{label}", text)

    with concurrent.futures.ThreadPoolExecutor(len(DIRECTIONS)) as pool:
        list(pool.map(run, DIRECTIONS, ("fwd", "rev")))
    posts.function(corner.folder, bench)


COMMANDS = {"states": states, "trim": trim_bench, "p1db": p1db, "stability": stability,
            "noise": noise, "ip1db": ip1db, "func_tt": lambda corner: function(corner, "func_tt"),
            "func": lambda corner: function(corner, "func")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    return harness.exit_status(lambda: COMMANDS[args.bench](harness.Corner()))


if __name__ == "__main__":
    sys.exit(main())
