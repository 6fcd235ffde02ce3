"""Measurements on ngspice results: two-port figures, attenuation tables, compression, spectra, settling."""
import math
from pathlib import Path

import numpy as np

Z0 = 50.0
BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


# ngspice output

def read_columns(path, columns, rows=None):
    """Read a wrdata file as an array of shape (n, columns); a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty output")
    try:
        data = np.array([[float(value) for value in line] for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns in every row")
    if rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} rows where {rows} were expected")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return data


def read_ac(path, nodes, points=None):
    """Read wrdata of complex AC node voltages: frequency and one complex array per node."""
    data = read_columns(path, 3 * nodes, points)
    frequency = data[:, 0]
    voltages = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(nodes)]
    for k in range(1, nodes):
        if not np.allclose(data[:, 3 * k], frequency):
            raise MeasureError(f"{path}: frequency columns disagree")
    return frequency, voltages


def read_sp(path, points=None):
    """Read wrdata of an S-parameter analysis (s_1_1 s_2_1 s_1_2 s_2_2): the S matrix per frequency."""
    _, (s11, s21, s12, s22) = read_ac(path, 4, points)
    return np.array([[s11, s12], [s21, s22]])


def read_tran(path, signals):
    """Read wrdata of transient signals: time and one real array per signal."""
    data = read_columns(path, 2 * signals)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats the time point of a breakpoint: keep the last of each
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [data[keep, 2 * k + 1] for k in range(signals)]


# two-ports

def sparams(v1_forward, v2_forward, v1_reverse, v2_reverse, source=2.0):
    """S matrix from node voltages of two AC runs, each driving one port through Z0 from an
    open-circuit source of amplitude `source` with the other port loaded by Z0."""
    s11 = 2 * np.asarray(v1_forward) / source - 1
    s21 = 2 * np.asarray(v2_forward) / source
    s22 = 2 * np.asarray(v2_reverse) / source - 1
    s12 = 2 * np.asarray(v1_reverse) / source
    return np.array([[s11, s12], [s21, s22]])


def db(value):
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def return_loss_db(reflection):
    return -db(reflection)


def mu_factor(s):
    """Geometric stability factor mu of a two-port (Edwards and Sinsky), per frequency."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(s):
    """Least of mu seen from either port, which is the worse direction."""
    swapped = np.array([[s[1, 1], s[1, 0]], [s[0, 1], s[0, 0]]])
    return float(min(np.min(mu_factor(s)), np.min(mu_factor(swapped))))


# attenuation table

def relative_attenuation(s21_by_state):
    """Attenuation of each state relative to state 0, in dB; rows are states, columns frequencies."""
    gains = db(np.asarray(s21_by_state))
    return gains[0] - gains


def rms_error_db(s21_by_state, step_db=0.5):
    """RMS over all states of the relative attenuation against step_db per code, per frequency."""
    attenuation = relative_attenuation(s21_by_state)
    ideal = step_db * np.arange(attenuation.shape[0])
    if attenuation.ndim == 2:
        ideal = ideal[:, None]
    return np.sqrt(np.mean((attenuation - ideal) ** 2, axis=0))


def rms_phase_deg(s21_by_state):
    """RMS over all states of the phase of S21 relative to state 0, per frequency."""
    s21 = np.asarray(s21_by_state)
    relative = np.angle(s21 / s21[0], deg=True)
    return np.sqrt(np.mean(relative ** 2, axis=0))


def min_step_db(s21_by_state):
    """Smallest increase of attenuation from one code to the next, over every frequency."""
    attenuation = relative_attenuation(s21_by_state)
    return float(np.min(np.diff(attenuation, axis=0)))


def worst_step_error_db(gains_by_code, step_db=0.5):
    """Largest error of measured attenuation steps against step_db per code.
    gains_by_code maps code to gain in dB and must hold code 0."""
    if 0 not in gains_by_code:
        raise MeasureError("the reference code 0 is missing")
    reference = gains_by_code[0]
    errors = [abs(reference - gain - step_db * code) for code, gain in gains_by_code.items() if code]
    if not errors:
        raise MeasureError("no code other than 0")
    return max(errors)


# large signal

def tone(time, signal, frequency, start, cycles):
    """Amplitude and phase (against time zero) of one tone over a whole number of cycles, by a DFT
    on a uniform grid."""
    period = 1 / frequency
    stop = start + cycles * period
    slack = 1e-3 * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    samples = max(64, int(cycles * 64))
    grid = start + (stop - start) * np.arange(samples) / samples
    values = np.interp(grid, time, signal)
    phasor = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return abs(phasor), float(np.angle(phasor))


def dbm(amplitude, resistance=Z0):
    """Power in dBm of a sine of peak amplitude across a resistance."""
    power = amplitude ** 2 / (2 * resistance)
    if power <= 0:
        raise MeasureError("no power")
    return 10 * math.log10(power / 1e-3)


def gain_sweep(input_dbm, output_dbm):
    """Input power and gain of a power sweep, in rising input power."""
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if len(pin) != len(pout) or len(pin) < 3:
        raise MeasureError("a power sweep needs at least three points")
    order = np.argsort(pin)
    return pin[order], pout[order] - pin[order]


def first_reach(pin, deviation, limit):
    """Input power at which a deviation first reaches the limit, interpolated, and its index."""
    beyond = np.nonzero(deviation >= limit)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the gain moved only {deviation.max():.2f} dB over the sweep")
    k = beyond[0]
    if k == 0:
        raise MeasureError("the gain had moved at the lowest power")
    fraction = (limit - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1])), k


def p1db(input_dbm, output_dbm):
    """Input and output 1 dB compression points from a power sweep, by interpolation of the gain."""
    pin, gain = gain_sweep(input_dbm, output_dbm)
    point, _ = first_reach(pin, gain[0] - gain, 1.0)
    return point, point + gain[0] - 1.0


def gain_change_point(input_dbm, output_dbm, limit=1.0):
    """Input power at which the gain has moved by `limit` dB from its small-signal value, up or
    down, and the sign of the move (+1 expansion, -1 compression)."""
    pin, gain = gain_sweep(input_dbm, output_dbm)
    change = gain - gain[0]
    point, k = first_reach(pin, np.abs(change), limit)
    return point, int(np.sign(change[k]))


def sideband_dbc(time, signal, carrier, offset, start, duration):
    """Larger of the two sidebands at carrier +- offset relative to the carrier, over a window
    that holds whole periods of the carrier and the offset."""
    cycles_carrier = carrier * duration
    cycles_offset = offset * duration
    if abs(cycles_carrier - round(cycles_carrier)) > 1e-6 or abs(cycles_offset - round(cycles_offset)) > 1e-6:
        raise MeasureError("the window must hold whole periods of the carrier and the offset")
    stop = start + duration
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError("window outside the record")
    samples = int(round(carrier * duration)) * 32
    grid = start + duration * np.arange(samples) / samples
    values = np.interp(grid, time, signal)

    def amplitude(frequency):
        return abs(2 * np.mean(values * np.exp(-2j * np.pi * frequency * (grid - start))))

    main = amplitude(carrier)
    if main <= 0:
        raise MeasureError("no carrier")
    side = max(amplitude(carrier - offset), amplitude(carrier + offset))
    return 20 * math.log10(max(side, 1e-30) / main)


# start-up

def ready_time(time, current, start, band=0.02, tail=0.05, floor=0.0):
    """Time from `start` to the last exit of `current` from its band around the final value,
    0 if it never leaves the band after `start`. The final value is the mean of the last `tail`
    share of the record, which must itself lie in the band, and must exceed `floor`."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time[-1] <= start:
        raise MeasureError("the record ends before the start time")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(current[last]))
    if abs(final) <= floor:
        raise MeasureError(f"final value {final:.3g} is not above {floor:.3g}: never started")
    width = band * abs(final)
    outside = np.abs(current - final) > width
    if np.any(outside[last]):
        raise MeasureError("the current is still moving at the end of the record")
    after = time >= start
    exits = np.nonzero(outside & after)[0]
    if len(exits) == 0:
        return 0.0
    k = exits[-1]
    if k + 1 >= len(time):
        raise MeasureError("the current never settles inside its band")
    # crossing back into the band, interpolated
    t0, t1 = time[k], time[k + 1]
    e0 = abs(current[k] - final) - width
    e1 = abs(current[k + 1] - final) - width
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(0.0, crossing - start)


# noise

def noise_figure_db(added_noise_density, source_resistance=Z0, reference_k=290.0):
    """Noise figure from the input-referred noise voltage density that the two-port adds, from a
    run whose source and load resistors are noiseless, against the source's noise at 290 K."""
    density = np.asarray(added_noise_density, dtype=float)
    if np.any(density <= 0):
        raise MeasureError("no input noise")
    source = 4 * BOLTZMANN * reference_k * source_resistance
    return 10 * np.log10(1 + density ** 2 / source)
