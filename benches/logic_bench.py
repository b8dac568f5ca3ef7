#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic_bench.py  Icarus logic bench of tdc_ctrl and the core model
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys

SOURCES = ["model/tdc_core_model.sv", "rtl/tdc_ctrl.sv", "tb/tdc_logic_tb.sv"]
PARAMETERS = "tests/cases/logic_nominal.par"
FIGURES = ("failures", "checks", "unknown_outputs")


class BenchError(Exception):
    """A bench that did not build, did not run to its end or printed no figures."""


def figures(log_text):
    """The three figures of a bench log, each printed exactly once."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\b.*$", log_text, re.MULTILINE)
        if not lines:
            raise BenchError(f"the bench printed no {name}")
        if len(lines) > 1:
            raise BenchError(f"the bench printed {name} {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].rstrip())
        if not match:
            raise BenchError(f"unreadable line {lines[0]!r}")
        found[name] = int(match.group(1))
    if found["checks"] == 0:
        raise BenchError("the bench ran no checks")
    return found


def finished(log_text):
    """Raises unless the bench reached its $finish without a fatal error."""
    if re.search(r"^\s*FATAL", log_text, re.MULTILINE):
        raise BenchError("the bench stopped on a fatal error")
    if not re.search(r"\$finish called at \d+", log_text):
        raise BenchError("the bench did not reach its $finish")


def run(command, log_path, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    text = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log_path}")
    return text


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    program = os.path.join(folder, "tdc_logic_tb.vvp")
    parameters = os.path.join(root, PARAMETERS)

    try:
        os.makedirs(folder, exist_ok=True)
        if not os.path.isfile(parameters):
            raise BenchError(f"no parameter file {parameters}")
        run(["iverilog", "-g2012", "-I", os.path.join(root, "tb"), "-o", program]
            + [os.path.join(root, source) for source in SOURCES],
            os.path.join(folder, "compile.log"))
        text = run(["vvp", "-n", program, f"+parameters={parameters}"],
                   os.path.join(folder, "tdc_logic_tb.log"), cwd=folder)
        finished(text)
        values = figures(text)
    except (BenchError, OSError) as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("FAIL:", "UNKNOWN:")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
