"""Model of the macro: two-port data of its cells cascaded into the 64 states, resistor mismatch and noise."""
from dataclasses import dataclass, field

import numpy as np

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15
STATES = np.arange(64)


# chain (ABCD) matrices, Pozar table 4.2, over the last two axes

def abcd_from_s(s, z0=Z0):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_from_abcd(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    delta = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / delta
    s12 = 2 * (a * d - b * c) / delta
    s21 = 2 / delta
    s22 = (-a + b / z0 - c * z0 + d) / delta
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def transmission(abcd, z0=Z0):
    """S21 of chain matrices."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def y_from_abcd(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return np.stack([np.stack([d / b, -(a * d - b * c) / b], -1), np.stack([-1 / b, a / b], -1)], -2)


def y_from_s(s, z0=Z0):
    return y_from_abcd(abcd_from_s(s, z0))


def admittance(reflection, z0=Z0):
    """Admittance of a one-port from its reflection."""
    return (1 - reflection) / (1 + reflection) / z0


def shunt(y):
    """Chain matrix of an admittance across the line."""
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def flipped(s):
    """The same two-port with its ports swapped."""
    return s[..., ::-1, ::-1]


def cascade(matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


# noise, Hillbrand and Russer's correlation matrices in chain form

def passive_noise(s, temp_c, z0=Z0):
    """Chain-form noise correlation of a passive two-port at one temperature (Twiss):
    C_Y = 2kT (Y + Y^H), then C_A = T C_Y T^H with T = [[0, B], [1, D]]."""
    abcd = abcd_from_s(s, z0)
    y = y_from_abcd(abcd)
    correlation_y = 2 * BOLTZMANN * (temp_c + KELVIN) * (y + np.conj(np.swapaxes(y, -1, -2)))
    transform = np.zeros_like(abcd)
    transform[..., 0, 1] = abcd[..., 0, 1]
    transform[..., 1, 0] = 1
    transform[..., 1, 1] = abcd[..., 1, 1]
    return transform @ correlation_y @ np.conj(np.swapaxes(transform, -1, -2))


def shunt_noise(y, temp_c):
    """Chain-form correlation of an admittance across the line: its current noise 4kT Re(Y)."""
    correlation = np.zeros(np.shape(y) + (2, 2), dtype=complex)
    correlation[..., 1, 1] = 4 * BOLTZMANN * (temp_c + KELVIN) * np.real(y)
    return correlation


def noise_cascade(parts):
    """Chain matrix and correlation of a cascade of (chain matrix, correlation) pairs:
    C = C1 + A1 C2 A1^H."""
    abcd, correlation = parts[0]
    for next_abcd, next_correlation in parts[1:]:
        correlation = correlation + abcd @ next_correlation @ np.conj(np.swapaxes(abcd, -1, -2))
        abcd = abcd @ next_abcd
    return abcd, correlation


def noise_factor(correlation, source=Z0):
    """F = 1 + z C z^H / (4 k T0 Re Zs) with z = [1, Zs], the source at 290 K."""
    z = np.array([1, source], dtype=complex)
    added = np.real(np.einsum("i,...ij,j->...", z, correlation, np.conj(z)))
    return 1 + added / (4 * BOLTZMANN * T0 * np.real(source))


def fit_noise(sources, added_noise):
    """Chain-form correlation of a two-port from the noise voltage density that it adds to sources
    of several impedances: e^2 = Cvv + 2 R Re(Cvi) + 2 X Im(Cvi) + |Zs|^2 Cii, by least squares.
    Returns the correlation and the largest relative misfit of e^2."""
    sources = np.asarray(sources, dtype=complex)
    power = np.asarray(added_noise, dtype=float) ** 2
    if len(sources) < 4 or len(sources) != len(power):
        raise ValueError("a noise fit needs at least four source impedances, each with its noise")
    rows = np.column_stack([np.ones(len(sources)), 2 * sources.real, 2 * sources.imag, np.abs(sources) ** 2])
    (vv, real, imag, ii), *_ = np.linalg.lstsq(rows, power, rcond=None)
    correlation = np.array([[vv, real + 1j * imag], [real - 1j * imag, ii]])
    misfit = float(np.max(np.abs(rows @ [vv, real, imag, ii] - power) / power))
    return correlation, misfit


def source_noise(correlation, source):
    """Noise voltage density that a two-port adds to a source of impedance `source`."""
    z = np.array([1, source], dtype=complex)
    return float(np.sqrt(np.real(z @ correlation @ np.conj(z))))


# the cells of the macro

@dataclass
class Pad:
    """One pad of the chain, from its end towards RFA (a) to its end towards MID (b). s holds the
    reference and the attenuating state on axis -4; a leading axis may hold mismatch samples."""
    name: str
    bit: int
    ends: tuple
    s: np.ndarray


@dataclass
class Arm:
    """One bridge arm from its end a to its end b, open (index 0) or conducting (index 1)."""
    name: str
    ends: tuple
    s: np.ndarray


@dataclass
class Port:
    """A port inductor from its pin (a) to the core (b)."""
    name: str
    ends: tuple
    s: np.ndarray


@dataclass
class Cells:
    frequency: np.ndarray
    temp: float
    pads: list
    arms: list
    loads: dict = field(default_factory=dict)
    ports: tuple = ("rfa", "rfb")
    amp_ports: tuple = ("ain", "aout")
    inductors: list = field(default_factory=list)

    @property
    def mid(self):
        return self.pads[-1].ends[1]

    def behind(self, pin):
        """The port inductor at a pin and the core's net behind it, or no inductor and the pin."""
        for inductor in self.inductors:
            if inductor.ends[0] == pin:
                return inductor, inductor.ends[1]
        return None, pin

    def arm(self, one, other):
        """The arm between two nets, and whether the signal crosses it from b to a."""
        for arm in self.arms:
            if tuple(arm.ends) == (one, other):
                return arm, False
            if tuple(arm.ends) == (other, one):
                return arm, True
        raise ValueError(f"no arm joins {one} and {other}")


def route(cells, direction):
    """The macro from its input port to its output port in the direction that DIR selects, as
    ("net", name), ("pad", pad, reversed), ("arm", arm, reversed), ("port", inductor, reversed)
    and ("amp",) steps. The pads are in the chain between the core's RFA and MID, and DIR=0 sends
    RFA through MID, AIN, AOUT to RFB, each pin through its port inductor where there is one."""
    rfa, rfb = cells.ports
    ain, aout = cells.amp_ports
    mid = cells.mid
    port_a, core_a = cells.behind(rfa)
    port_b, core_b = cells.behind(rfb)
    chain = [("net", core_a)]
    for pad in cells.pads:
        chain += [("pad", pad, False), ("net", pad.ends[1])]
    inward, outward = (mid, ain), (aout, core_b)
    if direction:
        chain = [(step[0], step[1], True) if step[0] == "pad" else step for step in reversed(chain)]
        inward, outward = (core_b, ain), (aout, mid)
    into, into_reversed = cells.arm(*inward)
    out, out_reversed = cells.arm(*outward)
    bridge = [("arm", into, into_reversed), ("net", ain), ("amp",), ("net", aout), ("arm", out, out_reversed)]
    pin_a = [("net", rfa), ("port", port_a, False)] if port_a else []
    pin_b = [("port", port_b, True), ("net", rfb)] if port_b else []
    if not direction:
        return pin_a + chain + bridge + [("net", core_b)] + pin_b
    return turned(pin_b) + [("net", core_b)] + bridge + chain + turned(pin_a)


def turned(steps):
    """Steps walked the other way."""
    return [(step[0], step[1], not step[2]) if step[0] == "port" else step for step in reversed(steps)]


def conducting(cells, direction):
    return {id(step[1]) for step in route(cells, direction) if step[0] == "arm"}


def net_admittance(cells, net, direction):
    """Admittance across a net: its own loads and each open arm's driving-point admittance at
    that end, the arm's other end held at ground."""
    total = np.asarray(cells.loads.get(net, np.zeros(len(cells.frequency))), dtype=complex)
    closed = conducting(cells, direction)
    for arm in cells.arms:
        if id(arm) in closed or net not in arm.ends:
            continue
        y = y_from_s(arm.s[..., 0, :, :, :])
        total = total + (y[..., 0, 0] if arm.ends[0] == net else y[..., 1, 1])
    return total


def pad_states(pad, states):
    """S matrices of a pad in each of the given macro states: (..., state, frequency, 2, 2)."""
    bits = (np.asarray(states) >> pad.bit) & 1
    return np.take(pad.s, bits, axis=-4)


def macro_abcd(cells, direction, amp, states=STATES):
    """Chain matrix of the macro from input to output port for each state: (..., state, frequency,
    2, 2). amp is the gain stage's S matrix from AIN to AOUT, (..., frequency, 2, 2)."""
    matrices = []
    for step in route(cells, direction):
        if step[0] == "net":
            matrices.append(shunt(net_admittance(cells, step[1], direction)))
        elif step[0] == "pad":
            s = pad_states(step[1], states)
            matrices.append(abcd_from_s(flipped(s) if step[2] else s))
        elif step[0] == "arm":
            s = step[1].s[..., 1, :, :, :]
            matrices.append(abcd_from_s(flipped(s) if step[2] else s))
        elif step[0] == "port":
            matrices.append(abcd_from_s(flipped(step[1].s) if step[2] else step[1].s))
        else:
            matrices.append(abcd_from_s(np.expand_dims(amp, -4)))
    return cascade(matrices)


def through_table(cells, direction, amp, states=STATES):
    """S21 of each state in the direction that DIR selects: (..., state, frequency)."""
    return transmission(macro_abcd(cells, direction, amp, states))


def macro_s(cells, direction, amp, states=STATES):
    """S matrices of each state with RFA as port 1 and RFB as port 2, in either direction."""
    s = s_from_abcd(macro_abcd(cells, direction, amp, states))
    return flipped(s) if direction else s


def noise_figure_db(cells, direction, amp, amp_noise, index, state=0):
    """Noise figure of one state at one frequency (index into cells.frequency), against a 50 ohm
    source at 290 K. The passive cells and net loads are at the corner's temperature, and the gain
    stage carries its chain-form correlation amp_noise at that frequency."""
    parts = []
    temp = cells.temp
    for step in route(cells, direction):
        if step[0] == "net":
            y = net_admittance(cells, step[1], direction)[..., index]
            parts.append((shunt(y), shunt_noise(y, temp)))
            continue
        if step[0] == "amp":
            parts.append((abcd_from_s(amp[..., index, :, :]), amp_noise))
            continue
        if step[0] == "pad":
            s = pad_states(step[1], [state])[..., 0, index, :, :]
        elif step[0] == "arm":
            s = step[1].s[..., 1, index, :, :]
        else:
            s = step[1].s[..., index, :, :]
        s = flipped(s) if step[2] else s
        parts.append((abcd_from_s(s), passive_noise(s, temp)))
    _, correlation = noise_cascade(parts)
    return 10 * np.log10(noise_factor(correlation))


# resistor mismatch

def mismatch_sigma(coefficient, width, length):
    """Relative standard deviation of a bar's resistance, coefficient / sqrt(w l), w and l in um."""
    return coefficient / np.sqrt(np.asarray(width, dtype=float) * np.asarray(length, dtype=float))


def mismatch_draw(sigmas, count, seed):
    """Relative resistance deviations, one column a bar, one row a sample, each bar independent."""
    generator = np.random.default_rng(seed)
    return generator.standard_normal((count, len(sigmas))) * np.asarray(sigmas, dtype=float)


def perturbed(nominal, sensitivities, deviations):
    """S matrices under mismatch from per-bar runs with each bar raised and lowered by a step h,
    to second order in each bar:
    S = S0 + sum_k [x_k (S+ - S-) / 2h + x_k^2 (S+ - 2 S0 + S-) / 2h^2].
    sensitivities is a list of (S+, S-, h) in the order of the columns of deviations, which is
    (sample, bar). The result has a leading sample axis."""
    result = np.broadcast_to(nominal, (len(deviations),) + nominal.shape).copy()
    for k, (raised, lowered, step) in enumerate(sensitivities):
        slope = (raised - lowered) / (2 * step)
        curvature = (raised - 2 * nominal + lowered) / (2 * step * step)
        x = deviations[:, k].reshape((-1,) + (1,) * nominal.ndim)
        result += x * slope + x * x * curvature
    return result
