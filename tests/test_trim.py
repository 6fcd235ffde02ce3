import math

import pytest

from snostep import trim

BASE = 16


def law(offset, slope):
    return lambda code: offset + slope * math.log(BASE + code)


def test_recovers_known_log_law():
    gain = law(-9.0, 3.2)
    trimmed = trim.choose({4: gain(4), 12: gain(12)}, BASE)
    exact = math.exp(9.0 / 3.2) - BASE
    assert trimmed.exact == pytest.approx(exact, abs=1e-9)
    assert trimmed.code == round(exact)
    assert trimmed.slope_db_per_neper == pytest.approx(3.2)
    assert not trimmed.clamped


def test_probe_order_does_not_matter():
    gain = law(-8.4, 2.9)
    forward = trim.choose({4: gain(4), 12: gain(12)}, BASE)
    backward = trim.choose({12: gain(12), 4: gain(4)}, BASE)
    assert forward == backward


def test_rounding_error_within_half_a_step():
    for offset in [x / 20 for x in range(-200, -150)]:
        gain = law(offset, 3.0)
        trimmed = trim.choose({4: gain(4), 12: gain(12)}, BASE)
        if trimmed.clamped:
            continue
        step = max(abs(gain(trimmed.code + d) - gain(trimmed.code)) for d in (-1, 1))
        assert abs(gain(trimmed.code)) <= 0.5 * step + 1e-9


def test_straight_line_would_be_biased():
    gain = law(-8.6, 3.5)
    trimmed = trim.choose({4: gain(4), 12: gain(12)}, BASE)
    linear = 4 + (0 - gain(4)) * 8 / (gain(12) - gain(4))
    assert abs(linear - trimmed.exact) > 0.05


def test_out_of_range_is_clamped_and_flagged():
    gain = law(-20.0, 3.0)
    trimmed = trim.choose({4: gain(4), 12: gain(12)}, BASE)
    assert trimmed.code == 15 and trimmed.clamped


def test_falling_gain_fails():
    with pytest.raises(ValueError):
        trim.choose({4: 1.0, 12: 0.5}, BASE)


def test_run_uses_mean_of_directions():
    gain = law(-9.0, 3.2)
    trimmed = trim.run(lambda code: (gain(code) + 0.1, gain(code) - 0.1), BASE)
    assert trimmed.code == trim.choose({4: gain(4), 12: gain(12)}, BASE).code
    assert trimmed.probe_gains[4] == pytest.approx(gain(4))


def test_dac_base_from_the_subckt_line(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(".subckt trim_dac iin iout t0 t1 t2 t3 vdd vss base=12 unit=7\nxbase a b c d x w={7*base}\n.ends\n")
    assert trim.dac_base(path) == 12
    path.write_text(".subckt trim_dac iin iout t0 t1 t2 t3 vdd vss\n* base of 16 units\n.ends\n")
    with pytest.raises(ValueError):
        trim.dac_base(path)


def test_dac_base_of_the_design():
    assert 8 <= trim.dac_base() <= 24
