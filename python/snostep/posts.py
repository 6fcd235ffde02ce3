"""Post scripts of the deck benches: read what the deck wrote in $SIGNOFF_DIR and print figures."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from snostep import funcdeck, measure

CARRIER = 2.4e9
RIPPLE = 10e6


def say(name, value):
    print(f"{name} = {value:.6g}")


def ripple(folder):
    worst = -np.inf
    for label in ("fwd", "rev"):
        time, (signal,) = measure.read_tran(folder / f"ripple_{label}.txt", 1)
        end = time[-1] - 1 / RIPPLE
        before = measure.sideband_dbc(time, signal, CARRIER, RIPPLE, end - 1 / RIPPLE, 1 / RIPPLE)
        value = measure.sideband_dbc(time, signal, CARRIER, RIPPLE, end, 1 / RIPPLE)
        say(f"sideband_{label}_previous_period_dbc", before)
        say(f"sideband_{label}_dbc", value)
        worst = max(worst, value)
    say("sideband_dbc", worst)


def crossing(time, signal, level, after=0.0, rising=True):
    """First time after `after` that the signal crosses a level in the given sense."""
    above = signal >= level if rising else signal <= level
    candidates = np.nonzero(above & (time >= after))[0]
    if len(candidates) == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(time[candidates[0]])


def startup(folder):
    ready = []
    finals = []
    failed = []
    for label in ("fast", "slow"):
        time, (supply, enable, current) = measure.read_tran(folder / f"startup_{label}.txt", 3)
        level = supply[-1]
        supply_ready = crossing(time, supply, 0.999 * level)
        enable_low = crossing(time, enable, 0.5 * level, supply_ready, rising=False)
        enable_high = crossing(time, enable, 0.9 * level, enable_low)
        first = time < enable_low
        second = time >= enable_high
        finals += [float(np.mean(current[first][-20:])), float(current[-1])]
        for part, start, name in ((first, supply_ready, "vdd"), (second, enable_high, "en")):
            try:
                value = measure.ready_time(time[part], current[part], start, floor=1e-4)
            except measure.MeasureError as error:
                failed.append(f"{label} ramp, from {name}: {error}")
                continue
            say(f"ready_{label}_{name}_us", value * 1e6)
            ready.append(value)
    say("amp_ma", min(finals) * 1e3)
    if failed:
        for reason in failed:
            print(f"# ready_us not given: {reason}")
        return
    say("ready_us", max(ready) * 1e6)


def function(folder, bench):
    records = {direction: measure.read_tran(folder / f"{bench}_{label}.txt", 1)
               for direction, label in ((0, "fwd"), (1, "rev"))}
    worst = {}
    for window, suffix in ((0, "_mid_hold"), (1, "")):
        worst[suffix] = 0.0
        for direction, (time, (output,)) in records.items():
            label = "fwd" if direction == 0 else "rev"
            gains = {}
            for start, code in funcdeck.schedule(bench):
                begin = funcdeck.windows(start)[window]
                amplitude, _ = measure.tone(time, output, CARRIER, begin, funcdeck.CYCLES)
                # against the available source power: a 50 ohm load sees half the open-circuit amplitude
                gains[code] = measure.db(2 * amplitude / funcdeck.AMPLITUDE)
                if not suffix:
                    say(f"gain_{label}_code{code}_db", gains[code])
            error = measure.worst_step_error_db(gains)
            say(f"worst_error_{label}{suffix}_db", error)
            worst[suffix] = max(worst[suffix], error)
    say("worst_error_mid_hold_db", worst["_mid_hold"])
    say("worst_error_db", worst[""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ripple", "startup", "func_tt", "func"])
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.bench == "ripple":
            ripple(folder)
        elif args.bench == "startup":
            startup(folder)
        else:
            function(folder, args.bench)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
