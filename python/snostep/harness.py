"""Decks around the whole macro for the command benches."""
import os
import re
import sys
from pathlib import Path

from snostep import measure, ngspice

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "snostep.spice"
CONTROL_PINS = [f"att{k}" for k in range(6)] + ["dir", "en"] + [f"trim{k}" for k in range(4)]
PORTS = "rfa rfb att0 att1 att2 att3 att4 att5 dir en trim0 trim1 trim2 trim3 vdd vss"
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


class Corner:
    """The corner a command bench runs at, from the sign-off environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")

    def models(self, temp=None, vdd=None):
        """The corner's model header, at another temperature or supply where given."""
        text = self.header
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        text, temps = re.subn(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
        text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            raise SystemExit("the sign-off header has no single .temp and .param vdd line")
        return text


def control_sources(levels, vdd):
    """Static control pins, each from a DC source through 1 kohm."""
    lines = []
    for pin in CONTROL_PINS:
        level = vdd if levels.get(pin, 0) else 0.0
        lines.append(f"v{pin} {pin}_drive 0 dc {level:g}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines)


def levels(state=0, direction=0, code=8, enable=1):
    pins = {f"att{k}": (state >> k) & 1 for k in range(6)}
    pins.update({f"trim{k}": (code >> k) & 1 for k in range(4)})
    pins["dir"] = direction
    pins["en"] = enable
    return pins


def alter_lines(pins, vdd):
    return [f"alter v{pin} dc={vdd if pins[pin] else 0:g}" for pin in CONTROL_PINS]


# the configuration runs ngspice on KLU, which breaks .noise, so a noise deck goes back to the sparse solver
SPARSE = ".option sparse"


def deck(title, models, netlist, body, control):
    return f"""{title}
{models}
.include {netlist}
.include {TOP}
{body}
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def two_port_body(vdd, pins, noiseless=False, sp_ports=False):
    """The macro between two 50 ohm ports, each driven from its own source for AC. Noiseless
    port resistors leave only the noise that the macro adds. With sp_ports the ports are the
    50 ohm port sources of an S-parameter analysis."""
    noisy = " noisy=0" if noiseless else ""
    ports = ("vsa rfa 0 dc 0 ac 1 portnum 1 z0 50\nvsb rfb 0 dc 0 ac 1 portnum 2 z0 50" if sp_ports else
             f"vsa sa 0 dc 0 ac 0\nrsa sa rfa 50{noisy}\nvsb sb 0 dc 0 ac 0\nrsb sb rfb 50{noisy}")
    return f"""vvdd vdd 0 dc {{vdd}}
{control_sources(pins, vdd)}
{ports}
xdut {PORTS.replace('vss', '0')} snostep"""


def run(folder, name, text):
    return ngspice.run(text, folder, name)


def exit_status(action):
    """Run a bench or a hand run and return its exit status: a failed simulation or an unreadable
    record is reported and exits 1."""
    try:
        action()
    except (measure.MeasureError, ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
