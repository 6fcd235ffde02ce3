"""Production gain trim: two probe codes, interpolation against ln(base + code), rounding."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

CODES = range(16)
NOMINAL = 8
PROBES = (4, 12)
DAC = Path(__file__).resolve().parents[2] / "spice" / "trim_dac.spice"


@dataclass
class Trim:
    code: int
    exact: float
    slope_db_per_neper: float
    probe_gains: dict
    clamped: bool


def dac_base(path=DAC):
    """The DAC's base in units, from the base parameter of its .subckt line."""
    match = re.search(r"^\.subckt\s+trim_dac\b[^\n]*\sbase\s*=\s*(\d+)\b", Path(path).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no base parameter on the trim_dac .subckt line")
    return int(match.group(1))


def log_law(probe_gains, base):
    """Offset a and slope b of gain = a + b ln(base + code) through two probe codes."""
    if len(probe_gains) != 2:
        raise ValueError("the trim needs exactly two probe codes")
    (low, gain_low), (high, gain_high) = sorted(probe_gains.items())
    if low == high:
        raise ValueError("the probe codes must differ")
    slope = (gain_high - gain_low) / (math.log(base + high) - math.log(base + low))
    if slope <= 0:
        raise ValueError(f"gain does not rise with the code (slope {slope:.3g} dB per neper)")
    offset = gain_low - slope * math.log(base + low)
    return offset, slope


def predict(probe_gains, base, code):
    offset, slope = log_law(probe_gains, base)
    return offset + slope * math.log(base + code)


def choose(probe_gains, base, target=0.0):
    """Code whose predicted gain is nearest the target, rounded in the code and clamped to 0..15."""
    offset, slope = log_law(probe_gains, base)
    exact = math.exp((target - offset) / slope) - base
    code = int(math.floor(exact + 0.5))
    clamped = not CODES.start <= code < CODES.stop
    code = min(max(code, CODES.start), CODES.stop - 1)
    return Trim(code, exact, slope, dict(probe_gains), clamped)


def run(measure, base, target=0.0):
    """The tester's procedure. measure(code) returns forward and reverse gain in dB; the trim
    aims the mean of both directions at the target."""
    probes = {}
    for code in PROBES:
        forward, reverse = measure(code)
        probes[code] = 0.5 * (forward + reverse)
    return choose(probes, base, target)
