import math

import numpy as np
import pytest

from snostep import measure

PAD_6DB = 10 ** (-6 / 20)


def write_ac(path, frequency, *voltages):
    columns = []
    for voltage in voltages:
        columns += [frequency, np.real(voltage), np.imag(voltage)]
    np.savetxt(path, np.column_stack(columns))


def matched_pad(loss):
    """Node voltages of a matched attenuator of voltage ratio `loss`, source 2 V open circuit."""
    return 1.0, loss


def test_known_6db_two_port(tmp_path):
    frequency = np.array([2.2e9, 2.4e9, 2.6e9])
    v1, v2 = matched_pad(PAD_6DB)
    ones = np.ones(3)
    write_ac(tmp_path / "f.txt", frequency, v1 * ones, v2 * ones)
    write_ac(tmp_path / "r.txt", frequency, v2 * ones, v1 * ones)
    _, (a1, a2) = measure.read_ac(tmp_path / "f.txt", 2, 3)
    _, (b1, b2) = measure.read_ac(tmp_path / "r.txt", 2, 3)
    s = measure.sparams(a1, a2, b1, b2)
    assert measure.db(s[1, 0]) == pytest.approx(-6.0, abs=1e-9)
    assert measure.db(s[0, 1]) == pytest.approx(-6.0, abs=1e-9)
    assert np.allclose(s[0, 0], 0) and np.allclose(s[1, 1], 0)
    assert measure.mu_min(s) > 1


def test_mismatched_port_gives_its_return_loss():
    # a 100 ohm load on a 50 ohm source: reflection 1/3, so 9.54 dB
    v1 = 2 * 100 / 150
    s = measure.sparams(v1, 0.0, 0.0, 1.0)
    assert measure.return_loss_db(s[0, 0]) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_swapped_ports_swap_the_matrix():
    s = measure.sparams(1.0, 0.7, 0.2, 1.1)
    swapped = measure.sparams(1.1, 0.2, 0.7, 1.0)
    assert s[1, 0] == swapped[0, 1] and s[0, 0] == swapped[1, 1]


def test_mu_of_a_gain_stage_with_feedback_below_one():
    # an active two-port with strong reverse transmission is only conditionally stable
    s = np.array([[0.9, 0.5], [3.0, 0.9]], dtype=complex)
    assert measure.mu_min(s) < 1
    # and the worse port is found whichever way the ports are given
    swapped = np.array([[s[1, 1], s[1, 0]], [s[0, 1], s[0, 0]]])
    assert measure.mu_min(swapped) == pytest.approx(measure.mu_min(s))


def ideal_table(error=0.0, phase=0.0, codes=64):
    attenuation = 0.5 * np.arange(codes) + error * np.sin(np.arange(codes))
    angle = np.deg2rad(phase * np.cos(np.arange(codes)))
    angle[0] = 0.0
    return 10 ** (-attenuation / 20) * np.exp(1j * angle)


def test_rms_error_and_phase_of_a_perfect_table():
    table = ideal_table()
    assert measure.rms_error_db(table) == pytest.approx(0.0, abs=1e-12)
    assert measure.rms_phase_deg(table) == pytest.approx(0.0, abs=1e-12)
    assert measure.min_step_db(table) == pytest.approx(0.5)


def test_rms_error_catches_a_factor_of_two():
    table = ideal_table()
    wrong = table.copy()
    wrong[32] = table[32] ** 2  # 16 dB bit made 32 dB
    assert measure.rms_error_db(wrong) > 1.5


def test_rms_error_of_a_known_offset():
    # every state but the reference 0.3 dB too lossy: RMS over 64 states
    table = ideal_table()
    table[1:] *= 10 ** (-0.3 / 20)
    assert measure.rms_error_db(table) == pytest.approx(0.3 * math.sqrt(63 / 64), rel=1e-9)


def test_min_step_finds_a_non_monotonic_code_either_order():
    table = ideal_table()
    table[33] = table[31]
    assert measure.min_step_db(table) == pytest.approx(-0.5)
    # several frequencies, the bad one in either column
    two = np.column_stack([ideal_table(), table])
    assert measure.min_step_db(two) == pytest.approx(-0.5)
    assert measure.min_step_db(two[:, ::-1]) == pytest.approx(-0.5)


def test_worst_step_error_in_both_orders():
    gains = {0: 3.0, 1: 2.4, 32: -13.5, 63: -28.0}
    assert measure.worst_step_error_db(gains) == pytest.approx(0.5)
    reordered = dict(reversed(list(gains.items())))
    assert measure.worst_step_error_db(reordered) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_step_error_db({1: 1.0, 2: 0.5})


def test_tone_amplitude_and_sign():
    time = np.linspace(0, 10e-9, 20001)
    signal = 0.3 * np.sin(2 * np.pi * 2.4e9 * time) + 0.05
    amplitude, phase = measure.tone(time, signal, 2.4e9, 2e-9, 12)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, signal, 2.4e9, 8e-9, 12)


def test_p1db_of_a_known_compression():
    pin = np.arange(-30.0, 6.0, 2.0)
    # output follows a soft limiter; gain 4 dB, 1 dB down at exactly -6 dBm in
    compression = np.where(pin > -10, (pin + 10) / 4, 0.0)
    pout = pin + 4 - compression
    ip, op = measure.p1db(pin, pout)
    assert ip == pytest.approx(-6.0, abs=1e-9)
    assert op == pytest.approx(-3.0, abs=1e-9)
    shuffled = np.random.default_rng(1).permutation(len(pin))
    assert measure.p1db(pin[shuffled], pout[shuffled]) == pytest.approx((ip, op))


def test_p1db_without_compression_fails():
    pin = np.arange(-30.0, 0.0, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, pin + 4)


def test_dbm_of_a_sine():
    # 0.316 V peak in 50 ohm is 0 dBm
    assert measure.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)


def test_sideband_of_known_am():
    carrier, offset, duration = 2.4e9, 10e6, 100e-9
    time = np.linspace(0, 2 * duration, 400001)
    index = 0.02
    signal = (1 + index * np.cos(2 * np.pi * offset * time)) * np.cos(2 * np.pi * carrier * time)
    expected = 20 * math.log10(index / 2)
    assert measure.sideband_dbc(time, signal, carrier, offset, duration, duration) == pytest.approx(expected, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.sideband_dbc(time, signal, carrier, offset, 0, 0.75 * duration)


def settling(delay, end=20e-6, start_level=0.0):
    time = np.linspace(0, end, 20001)
    current = np.where(time < delay, start_level, 10e-3 * (1 - np.exp(-(time - delay) / 0.2e-6)))
    return time, current


def test_ready_time_settles_late():
    time, current = settling(5e-6)
    ready = measure.ready_time(time, current, start=2e-6)
    expected = 5e-6 + 0.2e-6 * math.log(50) - 2e-6
    assert ready == pytest.approx(expected, abs=2e-9)


def test_ready_time_settled_early_is_zero():
    time, current = settling(1e-6)
    assert measure.ready_time(time, current, start=10e-6) == 0.0


def test_ready_time_never_settles_fails():
    time = np.linspace(0, 20e-6, 20001)
    ramp = 10e-3 * time / 20e-6
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, ramp, start=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, np.zeros_like(time), start=1e-6, floor=1e-4)


def test_truncated_output_fails(tmp_path):
    frequency = np.array([2.2e9, 2.4e9, 2.6e9])
    write_ac(tmp_path / "full.txt", frequency, np.ones(3), np.ones(3))
    text = (tmp_path / "full.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "cut.txt", 2, 3)
    lines = text.splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "short.txt", 2, 3)
    (tmp_path / "garbled.txt").write_text(text.replace("e+09", "e+0x", 1))
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "garbled.txt", 2, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "missing.txt", 2, 3)


def test_noise_figure_referred_to_290_k():
    source = math.sqrt(4 * measure.BOLTZMANN * 290.0 * 50)
    assert measure.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(source * math.sqrt(9)) == pytest.approx(10.0, abs=1e-9)
    assert measure.noise_figure_db(1e-3 * source) == pytest.approx(10 * math.log10(1 + 1e-6), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(0.0)


def test_transient_breakpoints_and_reversed_time(tmp_path):
    rows = [[0.0, 0.0], [1.0, 1.0], [1.0, 2.0], [2.0, 3.0]]
    np.savetxt(tmp_path / "t.txt", rows)
    time, (signal,) = measure.read_tran(tmp_path / "t.txt", 1)
    assert list(time) == [0.0, 1.0, 2.0] and list(signal) == [0.0, 2.0, 3.0]
    np.savetxt(tmp_path / "back.txt", [[0.0, 0.0], [2.0, 1.0], [1.0, 2.0]])
    with pytest.raises(measure.MeasureError):
        measure.read_tran(tmp_path / "back.txt", 1)


def test_gain_change_point_expansion_and_compression():
    pin = np.arange(-10.0, 20.0, 2.0)
    expanding = pin - 31.5 + np.where(pin > 8, (pin - 8) / 4, 0.0)
    point, sign = measure.gain_change_point(pin, expanding)
    assert point == pytest.approx(12.0) and sign == 1
    compressing = pin - 31.5 - np.where(pin > 8, (pin - 8) / 2, 0.0)
    point, sign = measure.gain_change_point(pin[::-1], compressing[::-1])
    assert point == pytest.approx(10.0) and sign == -1
    with pytest.raises(measure.MeasureError):
        measure.gain_change_point(pin, pin - 31.5)


def test_read_sp_orders_the_matrix(tmp_path):
    frequency = np.array([2.2e9, 2.4e9])
    s11, s21, s12, s22 = (np.full(2, value) for value in (0.1 + 0.2j, 0.9 - 0.1j, 0.8 + 0.05j, -0.2j))
    write_ac(tmp_path / "s.txt", frequency, s11, s21, s12, s22)
    s = measure.read_sp(tmp_path / "s.txt", 2)
    assert s.shape == (2, 2, 2)
    assert s[1, 0, 1] == pytest.approx(0.9 - 0.1j) and s[0, 1, 0] == pytest.approx(0.8 + 0.05j)
