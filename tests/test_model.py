import re

import numpy as np
import pytest
import skrf

from snostep import cells, harness, measure, model

Z0 = model.Z0
FREQUENCY = np.array([2.2e9, 2.4e9, 2.6e9])


def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def matched_pi(loss_db, points=len(FREQUENCY)):
    """S matrices of a resistive pi pad matched to 50 ohm, from its resistor values."""
    k = 10 ** (loss_db / 20)
    shunt_r = Z0 * (k + 1) / (k - 1)
    series_r = Z0 * (k * k - 1) / (2 * k)
    leg = model.shunt(np.full(points, 1 / shunt_r, dtype=complex))
    return model.s_from_abcd(leg @ series(np.full(points, series_r)) @ leg)


def thru(points=len(FREQUENCY)):
    return np.broadcast_to(np.array([[0, 1], [1, 0]], dtype=complex), (points, 2, 2)).copy()


def test_two_matched_6db_pads_make_12db_matched():
    pad = matched_pi(6.0)
    assert measure.db(pad[:, 1, 0]) == pytest.approx(-6.0, abs=1e-9)
    both = model.s_from_abcd(model.cascade([model.abcd_from_s(pad), model.abcd_from_s(pad)]))
    assert measure.db(both[:, 1, 0]) == pytest.approx(-12.0, abs=1e-9)
    assert measure.db(both[:, 0, 1]) == pytest.approx(-12.0, abs=1e-9)
    assert np.allclose(both[:, 0, 0], 0, atol=1e-12) and np.allclose(both[:, 1, 1], 0, atol=1e-12)


def test_chain_matrices_agree_with_scikit_rf():
    s = np.array([[[0.1 + 0.2j, 0.5 - 0.1j], [0.6 + 0.3j, -0.2 + 0.05j]]])
    assert np.allclose(model.abcd_from_s(s), skrf.network.s2a(s, Z0))
    assert np.allclose(model.s_from_abcd(model.abcd_from_s(s)), s)
    assert np.allclose(model.y_from_s(s), skrf.network.s2y(s, Z0))


def test_shunt_50_ohm_across_a_matched_line():
    # 25 ohm seen from the source: S21 = 2/3
    s = model.s_from_abcd(model.shunt(np.array([1 / Z0], dtype=complex)))
    assert s[0, 1, 0] == pytest.approx(2 / 3)
    assert s[0, 0, 0] == pytest.approx(-1 / 3)


# macro assembled from ideal cells

def ideal_cells(bi_loss_db=0.0, inductors=()):
    """Matched pads of 0.5 dB per code in the chain order of the core, thru arms with an open arm of
    high isolation, and an optional loss in arm_bi, which only the reverse direction crosses. With
    inductors, the two-ports from RFA to core_a and from RFB to core_b."""
    core_a, core_b = ("core_a", "core_b") if inductors else ("rfa", "rfb")
    order = [("xpad16", 5, core_a, "n16"), ("xpad05", 0, "n16", "n05"), ("xpad4", 3, "n05", "n4"),
             ("xpad1", 1, "n4", "n1"), ("xpad8", 4, "n1", "n8"), ("xpad2", 2, "n8", "mid")]
    pads = [model.Pad(name, bit, (a, b), np.array([thru(), matched_pi(0.5 * 2 ** bit)])) for name, bit, a, b in order]
    points = len(FREQUENCY)
    isolation = model.s_from_abcd(model.shunt(np.full(points, 1e-7j)) @ series(np.full(points, 1e9))
                                  @ model.shunt(np.full(points, 3e-7j)))
    arms = []
    for name, ends in ("xarm_ai", ("mid", "ain")), ("xarm_bo", ("aout", core_b)), ("xarm_bi", (core_b, "ain")), ("xarm_ao", ("aout", "mid")):
        closed = matched_pi(bi_loss_db) if name == "xarm_bi" and bi_loss_db else thru()
        arms.append(model.Arm(name, ends, np.array([isolation, closed])))
    ports = [model.Port(f"xport_{end}", (f"rf{end}", f"core_{end}"), s) for end, s in zip("ab", inductors)]
    return model.Cells(FREQUENCY, 27.0, pads, arms, inductors=ports)


def ideal_amp(gain=2.0):
    return np.broadcast_to(np.array([[0, 0], [gain, 0]], dtype=complex), (len(FREQUENCY), 2, 2)).copy()


def test_ideal_macro_steps_by_half_a_db_in_both_directions():
    cells_ = ideal_cells()
    for direction in (0, 1):
        table = model.through_table(cells_, direction, ideal_amp())
        assert measure.db(table[0, 1]) == pytest.approx(20 * np.log10(2), abs=1e-6)
        assert measure.relative_attenuation(table[:, 1])[32] == pytest.approx(16.0, abs=1e-6)
        assert measure.relative_attenuation(table[:, 1])[1] == pytest.approx(0.5, abs=1e-6)
        assert measure.rms_error_db(table[:, 1]) == pytest.approx(0.0, abs=1e-6)


def test_each_direction_crosses_its_own_arms():
    cells_ = ideal_cells(bi_loss_db=3.0)
    forward = model.through_table(cells_, 0, ideal_amp(), [0])[0, 1]
    reverse = model.through_table(cells_, 1, ideal_amp(), [0])[0, 1]
    assert measure.db(forward) == pytest.approx(6.0206, abs=1e-3)
    assert measure.db(reverse) == pytest.approx(3.0206, abs=1e-3)
    # the macro's S matrix keeps RFA as port 1 in both directions
    s = model.macro_s(cells_, 1, ideal_amp(), [0])
    assert measure.db(s[0, 1, 0, 1]) == pytest.approx(3.0206, abs=1e-3)
    assert abs(s[0, 1, 1, 0]) < 1e-3


def test_port_inductors_sit_between_the_pins_and_the_core():
    # a 10 ohm series resistor with 10 mS across its core end, and a matched 1 dB pad
    points = len(FREQUENCY)
    uneven = model.s_from_abcd(series(np.full(points, 10.0)) @ model.shunt(np.full(points, 0.01 + 0j)))
    cells_ = ideal_cells(inductors=(uneven, matched_pi(1.0)))
    steps = model.route(cells_, 0)
    assert [step[0] for step in steps[:3]] == ["net", "port", "net"] and steps[2][1] == "core_a"
    assert [step[0] for step in steps[-3:]] == ["net", "port", "net"] and steps[-1][1] == "rfb"
    loss = measure.db(uneven[1, 1, 0]) - 1.0
    for direction in (0, 1):
        gain = model.through_table(cells_, direction, ideal_amp(), [0])[0, 1]
        assert measure.db(gain) == pytest.approx(6.0206 + loss, abs=1e-4)
        # behind RFA the macro is matched in both directions, so RFA sees the inductor's own a side
        s = model.macro_s(cells_, direction, ideal_amp(), [0])[0]
        assert np.allclose(s[:, 0, 0], uneven[:, 0, 0], atol=1e-4)
        assert not np.allclose(s[:, 0, 0], uneven[:, 1, 1], atol=1e-2)


def test_open_arm_loads_its_two_nets():
    # each open arm is 0.1 uS at its a end and 0.3 uS at its b end
    cells_ = ideal_cells()
    assert np.allclose(model.net_admittance(cells_, "mid", 0), 3e-7j)
    assert np.allclose(model.net_admittance(cells_, "aout", 0), 1e-7j)
    assert np.allclose(model.net_admittance(cells_, "rfb", 0), 1e-7j)
    assert np.allclose(model.net_admittance(cells_, "ain", 0), 3e-7j)
    assert np.allclose(model.net_admittance(cells_, "mid", 1), 1e-7j)
    assert np.allclose(model.net_admittance(cells_, "aout", 1), 1e-7j)
    assert np.allclose(model.net_admittance(cells_, "n8", 0), 0)


# noise

def test_matched_pad_at_290_k_has_its_loss_as_noise_figure():
    pad = matched_pi(6.0)[1]
    correlation = model.passive_noise(pad, model.T0 - model.KELVIN)
    assert 10 * np.log10(model.noise_factor(correlation)) == pytest.approx(6.0, abs=1e-9)
    _, both = model.noise_cascade([(model.abcd_from_s(pad), correlation)] * 2)
    assert 10 * np.log10(model.noise_factor(both)) == pytest.approx(12.0, abs=1e-9)


def test_hot_pad_adds_noise_in_proportion_to_its_temperature():
    pad = matched_pi(6.0)[1]
    loss = 10 ** 0.6
    correlation = model.passive_noise(pad, 2 * model.T0 - model.KELVIN)
    assert model.noise_factor(correlation) == pytest.approx(1 + (loss - 1) * 2, rel=1e-9)


def test_pad_before_a_noisy_amplifier_follows_friis():
    pad = matched_pi(3.0)[1]
    amp_factor = 2.0
    amp = np.array([[(amp_factor - 1) * 4 * model.BOLTZMANN * model.T0 * Z0, 0], [0, 0]], dtype=complex)
    gain = model.abcd_from_s(np.array([[0, 0], [4, 0]], dtype=complex))
    _, total = model.noise_cascade([(model.abcd_from_s(pad), model.passive_noise(pad, model.T0 - model.KELVIN)),
                                    (gain, amp)])
    loss = 10 ** 0.3
    assert model.noise_factor(total) == pytest.approx(loss + (amp_factor - 1) * loss, rel=1e-9)


def test_noise_fit_recovers_a_correlated_two_port():
    kt = 4 * model.BOLTZMANN * model.T0
    truth = np.array([[kt * 60, kt * (8 - 5j)], [kt * (8 + 5j), kt / 40]])
    sources = [cells.source_impedance(r, x, 2.4e9) for r, x in cells.NOISE_SOURCES]
    added = [model.source_noise(truth, source) for source in sources]
    fitted, misfit = model.fit_noise(sources, added)
    assert np.allclose(fitted, truth, rtol=1e-6)
    assert misfit < 1e-9


def test_source_noise_of_fully_correlated_sources():
    # v = a n and i = b n add up as |a + Zs b| at the source
    a, b = 3.0 - 1.0j, 0.02 + 0.05j
    correlation = np.array([[abs(a) ** 2, a * np.conj(b)], [np.conj(a) * b, abs(b) ** 2]])
    for source in (50, 50 + 40j, 25 - 60j):
        assert model.source_noise(correlation, source) == pytest.approx(abs(a + source * b))


# mismatch

def test_mismatch_spread_follows_the_area_law():
    width = np.array([1.0, 8.0, 75.0, 0.5])
    length = np.array([1.0, 29.5, 0.5, 400.0])
    sigmas = model.mismatch_sigma(0.12, width, length)
    assert sigmas == pytest.approx(0.12 / np.sqrt(width * length))
    count = 20000
    draw = model.mismatch_draw(sigmas, count, seed=7)
    # the standard deviation of a sample deviation is sigma/sqrt(2(n-1)); allow four of them
    spread = draw.std(axis=0, ddof=1)
    assert np.all(np.abs(spread / sigmas - 1) < 4 / np.sqrt(2 * (count - 1)))
    assert np.all(np.abs(draw.mean(axis=0)) < 4 * sigmas / np.sqrt(count))
    correlation = np.corrcoef(draw.T)
    assert np.all(np.abs(correlation[np.triu_indices(4, 1)]) < 4 / np.sqrt(count))
    assert np.array_equal(draw, model.mismatch_draw(sigmas, count, seed=7))


def test_sensitivity_runs_predict_a_bar_under_mismatch():
    def bar(resistance):
        return model.s_from_abcd(model.shunt(np.full(3, 1 / resistance, dtype=complex)))

    resistance = 30.0
    runs = [(bar(resistance * (1 + cells.STEP)), bar(resistance * (1 - cells.STEP)), cells.STEP)]
    sampled = model.perturbed(bar(resistance), runs, np.array([[0.06], [-0.06]]))
    assert np.allclose(sampled[0], bar(resistance * 1.06), atol=2e-5)
    assert np.allclose(sampled[1], bar(resistance * 0.94), atol=2e-5)
    assert not np.allclose(sampled[0], bar(resistance * 0.94), atol=1e-3)


def test_mismatch_coefficient_is_read_from_the_kit(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_global.spice").write_text(
        "+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq\n"
        "+ sw_mm_sky130_fd_pr__res_generic_po = 1.200e-01 ;  50 Ohm-sq Poly resistor\n"
        "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head\n")
    assert cells.mismatch_coefficient(tmp_path) == pytest.approx(0.12)


# records

def write_record(path, frequency, *voltages):
    columns = []
    for voltage in voltages:
        columns += [frequency, np.real(voltage), np.imag(voltage)]
    np.savetxt(path, np.column_stack(columns))


def test_driven_record_reads_a_6db_pad(tmp_path):
    ones = np.ones(len(FREQUENCY))
    write_record(tmp_path / "pad_a.txt", FREQUENCY, ones, 10 ** (-6 / 20) * ones)
    write_record(tmp_path / "pad_b.txt", FREQUENCY, 10 ** (-6 / 20) * ones, ones)
    s = cells.read_driven(tmp_path / "pad", FREQUENCY)
    assert s.shape == (3, 2, 2)
    assert measure.db(s[:, 1, 0]) == pytest.approx(-6.0)
    assert np.allclose(s[:, 0, 0], 0)


@pytest.mark.parametrize("damage", ["truncated", "cut_line", "garbled", "other_frequencies", "missing"])
def test_damaged_two_port_record_fails(tmp_path, damage):
    ones = np.ones(len(FREQUENCY))
    write_record(tmp_path / "pad_a.txt", FREQUENCY, ones, 0.5 * ones)
    write_record(tmp_path / "pad_b.txt", FREQUENCY, 0.5 * ones, ones)
    record = tmp_path / "pad_b.txt"
    lines = record.read_text().splitlines()
    if damage == "truncated":
        record.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "cut_line":
        record.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    elif damage == "garbled":
        record.write_text("\n".join(lines[:1] + [lines[1].replace("e+09", "e+0x", 1)] + lines[2:]) + "\n")
    elif damage == "other_frequencies":
        write_record(record, FREQUENCY * 1.01, 0.5 * ones, ones)
    else:
        record.unlink()
    with pytest.raises(measure.MeasureError):
        cells.read_driven(tmp_path / "pad", FREQUENCY)


# the cut of the netlist

PORT_TEXT = ".subckt port a b vss\nxspiral a b ct vss sky130_fd_pr__ind_03_90\n.ends port\n"


def top_text(inductors):
    """The project's top level with or without the port inductors from each pin to the core."""
    text = re.sub(r"(?m)^xport_\w+ .*\n", "", harness.TOP.read_text()).replace("xcore core_a core_b ", "xcore rfa rfb ")
    if inductors:
        lines = "xport_a rfa core_a vss port\nxport_b rfb core_b vss port\n"
        text = text.replace("xcore rfa rfb ", "xcore core_a core_b ").replace(".ends snostep", lines + ".ends snostep")
    return text


def project_netlist(inductors=True):
    spice = harness.ROOT / "spice"
    text = "\n".join((spice / f"{cell}.spice").read_text() for cell in ("sw", "pad_t", "pad_pi", "arm", "core", "amp", "drivers"))
    return cells.cut(text + PORT_TEXT, top_text(inductors))


@pytest.mark.parametrize("inductors", [False, True])
def test_cut_follows_the_core(inductors):
    netlist = project_netlist(inductors)
    core_a, core_b = ("core_a", "core_b") if inductors else ("rfa", "rfb")
    assert [pad.ends for pad in netlist.pads] == [(core_a, "n16"), ("n16", "n05"), ("n05", "n4"), ("n4", "n1"),
                                                  ("n1", "n8"), ("n8", "mid")]
    assert [pad.bit for pad in netlist.pads] == [5, 0, 3, 1, 4, 2]
    assert {arm.ends for arm in netlist.arms} == {("mid", "ain"), ("aout", core_b), (core_b, "ain"), ("aout", "mid")}
    assert set(netlist.loads) == {"rfa", "rfb", "ain", "aout", core_a, core_b}
    assert [part.name for part in netlist.loads[core_a]][0] == "xbleed_a"
    assert [cell.ends for cell in netlist.inductors] == ([("rfa", "core_a"), ("rfb", "core_b")] if inductors else [])
    pad8 = netlist.pads[4]
    line = next(line for line in (harness.ROOT / "spice" / "core.spice").read_text().splitlines() if line.startswith("xpad8 "))
    sizes = dict(word.split("=") for word in line.split() if "=" in word)
    assert [(bar.name, bar.width, bar.length) for bar in pad8.bars][0] == ("xseries", float(sizes["series_w"]), float(sizes["series_l"]))
    assert sum(len(pad.bars) for pad in netlist.pads) == 18
    assert [bar.name for bar in netlist.gain_bars][0] == "xload"


def test_cells_are_driven_into_their_states():
    netlist = project_netlist()
    body, _ = cells.passive_deck(netlist, 1.8, "ac lin 3 2.2e9 2.6e9", "cells", False)
    lines = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("x")}
    # pad_pi ports a b att attb vsw vss, arm ports a b on off vsw vss; shunt legs on vleg
    assert lines["xpad16_0"][3:5] == ["0", "vsw"] and lines["xpad16_1"][3:5] == ["vleg", "0"]
    assert lines["xpad05_0"][3] == "0" and lines["xpad05_1"][3] == "vleg"
    assert lines["xarm_ai_0"][3:5] == ["0", "vsw"] and lines["xarm_ai_1"][3:5] == ["vsw", "0"]
    assert lines["xport_a_0"] == ["xport_a_0", "xport_a_0_a", "xport_a_0_b", "0", "port"] and "xport_a_1" not in lines


def test_model_table_record_keeps_each_state(tmp_path):
    from snostep import modelbench
    table = np.outer(10 ** (-0.025 * np.arange(64)), np.exp(1j * np.linspace(0.1, 0.5, len(modelbench.BAND))))
    path = tmp_path / "model_fwd.txt"
    modelbench.write_table(path, table)
    assert np.allclose(modelbench.read_table(path), table)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]))
    with pytest.raises(measure.MeasureError):
        modelbench.read_table(path)
