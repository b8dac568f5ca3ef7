# ------------------------------------------------------------------
# test_model_loader.py  Parameter file of the timed model
# ------------------------------------------------------------------

import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
NOMINAL = os.path.join(ROOT, "tests", "cases", "logic_nominal.par")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("loader") / "check.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary,
                    os.path.join(ROOT, "model", "tdc_core_model.sv"),
                    os.path.join(ROOT, "tests", "model_loader_check.sv")], check=True)
    return binary


def load(program, path):
    result = subprocess.run(["vvp", "-n", program, f"+parameters={path}"],
                            capture_output=True, text=True)
    if "FATAL" in result.stdout + result.stderr or result.returncode != 0:
        return None
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def edited(tmp_path, change):
    with open(NOMINAL) as handle:
        lines = handle.read().split("\n")
    path = tmp_path / "model.par"
    path.write_text("\n".join(change(lines)))
    return str(path)


def test_every_kind_of_value_lands_where_it_belongs(program, tmp_path):
    path = edited(tmp_path, lambda lines: [
        line.replace("arm_rise 150", "arm_rise 168.639")
            .replace("offset 23 0", "offset 23 -2.0305")
            .replace("tau 5 20", "tau 5 34.1224") for line in lines])
    loaded = load(program, path)
    assert loaded["arm_rise"] == pytest.approx(168.639)
    assert loaded["arm_fall"] == pytest.approx(120.0)
    assert loaded["trim_code"] == 10
    assert loaded["tap_start_5"] == pytest.approx(600.0)
    assert loaded["tap_stop_3"] == pytest.approx(360.0)
    assert loaded["offset_23"] == pytest.approx(-2.0305)
    assert loaded["tau_5"] == pytest.approx(34.1224)
    # T(5, 2) = tap_start[5] - tap_stop[2] + offset = 600 - 300 + 0
    assert loaded["threshold_5_2"] == pytest.approx(300.0)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("tap_stop 3")],
    lambda lines: [line.replace("tap_stop 3", "tap_stop 2") for line in lines],
    lambda lines: [line.replace("tap_stop 3", "tap_stop 4") for line in lines],
    lambda lines: [line.replace("offset 23 0", "offset 24 0") for line in lines],
    lambda lines: [line.replace("tau 5 20", "tau 5") for line in lines],
    lambda lines: [line.replace("arm_fall 120", "arm_fall") for line in lines],
    lambda lines: lines + ["skew 1 2"],
])
def test_missing_repeated_or_garbled_values_fail(program, tmp_path, change):
    assert load(program, edited(tmp_path, change)) is None


def test_missing_file_fails(program, tmp_path):
    assert load(program, str(tmp_path / "none.par")) is None
