#!/usr/bin/env python3
# ------------------------------------------------------------------
# trim_search.py  Trim code for the step at typical
# ------------------------------------------------------------------
"""Finds the trim code whose step lies nearest the target and compares it
with the held code in drivane.inc.

The target lies inside 20 ps within 5 percent but below 20 ps, because the
step at ss_cold is about 1.36 times and at ff, -20 C about 0.76 times the
step at tt, so a lower step at tt leaves more room below 28 ps for the slow
corner and its mismatch spread, and still keeps 0.6 ps above 19 ps at tt.

The step is the one that the transfer bench reports, (T15 - T1)/14, taken
from the tap delays of one conversion: T15 - T1 = (S5 - S0) - (P2 - P0).
The step falls as the code rises, so a bisection over the 16 codes needs
five conversions. With --all, every code is simulated, for the record of
the step over the trim range.
"""

import os
import re
import subprocess
import sys

TARGET_PS = 19.6
CODES = 16

DECK = """Drivane trim search
.include {header}
.include {netlist}
.include {root}/benches/drivane.inc
.param trim_trial = {code}
.param trial_bit0 = {{trim_trial - 2*floor(trim_trial/2)}}
.param trial_bit1 = {{floor(trim_trial/2) - 2*floor(trim_trial/4)}}
.param trial_bit2 = {{floor(trim_trial/4) - 2*floor(trim_trial/8)}}
.param trial_bit3 = {{floor(trim_trial/8)}}

VDD    vdd   0 {{vdd}}
VTRIM0 trim0 0 {{vdd*trial_bit0}}
VTRIM1 trim1 0 {{vdd*trial_bit1}}
VTRIM2 trim2 0 {{vdd*trial_bit2}}
VTRIM3 trim3 0 {{vdd*trial_bit3}}
VCLK   clk_source   0 PWL(0 0 0.2n 0 {{0.2n+t_edge}} {{vdd}})
RCLK   clk_source   clk   {{r_source}}
VSTART start_source 0 PWL(0 0 0.5n 0 {{0.5n+t_edge}} {{vdd}})
RSTART start_source start {{r_source}}
VSTOP  stop_source  0 PWL(0 0 0.5n 0 {{0.5n+t_edge}} {{vdd}})
RSTOP  stop_source  stop  {{r_source}}

.include {root}/benches/tdc_blocks.inc

.control
save s0 s5 p0 p2
tran 5p 2n
let half = {vdd}/2
meas tran s0 when v(s0)=$&half rise=1
meas tran s5 when v(s5)=$&half rise=1
meas tran p0 when v(p0)=$&half rise=1
meas tran p2 when v(p2)=$&half rise=1
let step_ps = ((s5 - s0) - (p2 - p0))/14*1e12
echo "trial_step_ps = $&step_ps"
.endc
.end
"""


class SearchError(Exception):
    """A trial that did not run or printed no step."""


def held_code(path):
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+trim_code\s*=\s*(\d+)\s*$", line)
            if match:
                return int(match.group(1))
    raise SearchError(f"{path}: no '.param trim_code = N'")


def step_of(log_text):
    found = re.findall(r"^trial_step_ps = (\S+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise SearchError("the trial printed no step")
    try:
        return float(found[0])
    except ValueError:
        raise SearchError(f"the trial printed step {found[0]!r}") from None


def bisect(step):
    """Code whose step lies nearest the target, for a step falling with code.

    step is a function of the code. Returns the code and a table of every
    code tried.
    """
    tried = {}

    def measure(code):
        if code not in tried:
            tried[code] = step(code)
        return tried[code]

    low, high = 0, CODES - 1
    if measure(low) <= TARGET_PS:
        return low, tried
    if measure(high) >= TARGET_PS:
        return high, tried
    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) > TARGET_PS:
            low = middle
        else:
            high = middle
    if abs(measure(low) - TARGET_PS) <= abs(measure(high) - TARGET_PS):
        return low, tried
    return high, tried


def simulate(code, folder, root):
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, code=code, vdd=os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, f"trim_{code:02d}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SearchError(f"ngspice exited {result.returncode} on code {code}")
    return step_of(result.stdout)


def main(argv):
    every_code = argv == ["--all"]
    if argv and not every_code:
        print(f"trim_search.py: unknown arguments {argv}", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_search.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        held = held_code(os.path.join(root, "benches", "drivane.inc"))
        found, tried = bisect(lambda code: simulate(code, folder, root))
        for code in range(CODES) if every_code else [held]:
            if code not in tried:
                tried[code] = simulate(code, folder, root)
    except (SearchError, KeyError) as error:
        print(f"trim_search.py: {error}", file=sys.stderr)
        return 1
    for code in sorted(tried):
        print(f"code {code:2d}  step {tried[code]:.3f} ps")
    print(f"trim_code_found = {found}")
    print(f"trim_code_held = {held}")
    print(f"held_offset = {held - found}")
    print(f"step_held_ps = {tried[held]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
