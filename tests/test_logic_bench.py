# ------------------------------------------------------------------
# test_logic_bench.py  Known answers for the logic bench runner
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_bench  # noqa: E402

LOG = """tdc_logic_tb: tests/cases/logic_nominal.par, LSB 20.000 ps
FAIL: T7 late: code expected 7, seen 8 at 360.900 ns
UNKNOWN: first after reset, after the edge: code 1100 neg 0 code_q 1100 neg_q 0 valid x at 21.100 ns
note: T6 and T7 late, T15..T1 000000010011111, code 5 (not judged)
failures = 1
checks = 418
unknown_outputs = 1
tb/tdc_logic_tb.sv:419: $finish called at 401100000 (1fs)
"""


def test_figures_are_read_from_the_log():
    assert logic_bench.figures(LOG) == {"failures": 1, "checks": 418, "unknown_outputs": 1}
    logic_bench.finished(LOG)


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(LOG.replace("unknown_outputs = 1\n", ""))


def test_garbled_figure_fails():
    for garbled in ("failures = one", "failures = -1", "failures = 1.5", "failures=1",
                    "failures = 1 2"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.figures(LOG.replace("failures = 1", garbled))


def test_doubled_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(LOG + "checks = 418\n")


def test_no_checks_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(LOG.replace("checks = 418", "checks = 0"))


def test_bench_without_finish_or_with_fatal_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.finished(LOG.replace("$finish called", "end"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.finished("FATAL: tb.sv:12: tdc_logic_tb: no end after 20000 ns\n" + LOG)


def test_runner_needs_a_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, logic_bench.__file__], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
