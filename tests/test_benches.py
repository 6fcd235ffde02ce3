import pytest

from snostep import benches, measure


def settled_gain(pin):
    """Output power of a 31.5 dB state whose settled gain grows by 0.5 dB for each dB above 12 dBm."""
    return pin - 31.5 + max(0.0, pin - 12.0) * 0.5


def early_gain(pin):
    """The same state before its bias has settled, which moves only above 17 dBm."""
    return pin - 31.5 + max(0.0, pin - 17.0) * 0.5


def fake_staircase(calls, early, settled):
    def staircase(corner, name, pins, direction, powers_dbm, holds):
        calls.append((name, list(powers_dbm), [holds(index) for index in range(1, len(powers_dbm))]))
        gain = early if holds(1) == benches.SCAN_HOLD else settled
        return [(gain(power), gain(power)) for power in powers_dbm]
    return staircase


def test_settled_levels_are_added_below_an_early_guess(monkeypatch):
    calls = []
    monkeypatch.setattr(benches, "staircase", fake_staircase(calls, early_gain, settled_gain))
    guess, levels, outputs = benches.settled_compression(None, "test", {}, 0, [-10, 4, 8, 12, 16, 18, 20, 22],
                                                         (0, 2, 4))
    assert guess == pytest.approx(19.0)
    assert [name for name, _, _ in calls] == ["test_scan", "test_settled", "test_settled1", "test_settled2"]
    for _, _, holds in calls[1:]:
        assert holds[0] == pytest.approx(5 * benches.TAU)
        assert all(hold == pytest.approx(3 * benches.TAU) for hold in holds[1:])
    point, sign = measure.gain_change_point(levels, [end for _, end in outputs])
    assert sign == 1 and point == pytest.approx(14.0)


def test_no_bracket_after_the_extensions_fails(monkeypatch):
    calls = []
    moved = lambda pin: pin - 31.5 + (1.5 if pin > -10 else 0.0)
    monkeypatch.setattr(benches, "staircase", fake_staircase(calls, moved, moved))
    with pytest.raises(measure.MeasureError):
        benches.settled_compression(None, "test", {}, 0, [-10, 4, 8, 12], (0, 2, 4))
    assert len(calls) == 2 + benches.EXTENSIONS
