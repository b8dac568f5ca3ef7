# ------------------------------------------------------------------
# test_model_bench.py  Known answers for the model bench figures
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench  # noqa: E402
import tdc_post  # noqa: E402


# ------------------------------------------------------------------
# Synthetic block results
# ------------------------------------------------------------------

def tap_lines(t1=80.0, t2=60.0):
    lines = ["arm_rise 150", "arm_fall 140"]
    lines += [f"tap_start {i} {120 + (i + 1) * t1}" for i in range(6)]
    lines += [f"reset_start {i} {400 + i}" for i in range(6)]
    lines += [f"tap_stop {j} {120 + (j + 1) * t2}" for j in range(4)]
    lines += [f"reset_stop {j} {410 + j}" for j in range(4)]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def sweep_points(offset, decide=300.0, tau=25.0):
    """One position's sweep: Q = 1 above the offset, with the model's law."""
    points = []
    for skew in (-20, -3, -2, -1, 0, 1, 2, 3, 20):
        if skew > offset:
            distance = skew - offset
            settle = decide + tau * math.log(20 / distance) if distance < 20 else decide
            points.append((float(skew), 1, settle))
        else:
            points.append((float(skew), 0, -1.0))
    return points


# ------------------------------------------------------------------
# Tap run
# ------------------------------------------------------------------

def test_tap_delays_are_read(tmp_path):
    single, indexed = model_bench.read_tap_file(write(tmp_path / "taps.par", tap_lines()))
    assert single == {"arm_rise": 150.0, "arm_fall": 140.0}
    assert indexed["tap_start"][5] == pytest.approx(600.0)
    assert indexed["tap_stop"][0] == pytest.approx(180.0)
    assert indexed["reset_stop"][3] == pytest.approx(413.0)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                     # a tap missing
    lambda lines: lines + ["tap_stop 2 200"],                     # a tap twice
    lambda lines: [line.replace("tap_start 3 440", "tap_start 3 nan") for line in lines],
    lambda lines: [line.replace("tap_start 3 440", "tap_start 3 4x0") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("arm_fall")],
    lambda lines: [line.replace("tap_start 0 200", "tap_start 0 -200") for line in lines],
])
def test_missing_or_garbled_tap_file_fails(tmp_path, change):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_tap_file(write(tmp_path / "taps.par", change(tap_lines())))


def test_missing_tap_file_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_tap_file(str(tmp_path / "none.par"))


# ------------------------------------------------------------------
# Arbiter sweep
# ------------------------------------------------------------------

def test_offset_decision_time_and_slope():
    offset, decide, tau = model_bench.arbiter_parameters(sweep_points(0.5))
    assert offset == pytest.approx(0.5)
    assert decide == pytest.approx(300.0)
    assert tau == pytest.approx(25.0)


def test_a_negative_offset_and_a_factor_of_two_in_the_slope():
    offset, _, tau_one = model_bench.arbiter_parameters(sweep_points(-1.6))
    _, _, tau_two = model_bench.arbiter_parameters(sweep_points(-1.6, tau=50.0))
    assert offset == pytest.approx(-1.5)
    assert tau_two == pytest.approx(2 * tau_one)


def test_swapped_sides_fail():
    swapped = [(skew, 1 - decided, settle) for skew, decided, settle in sweep_points(0.4)]
    with pytest.raises(model_bench.ModelError):
        model_bench.arbiter_parameters(swapped)


def test_two_flips_fail():
    points = sweep_points(0.4)
    points[2] = (points[2][0], 1, 400.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.arbiter_parameters(points)


def test_inner_flip_needs_both_sides_inside():
    assert model_bench.inner_flip(sweep_points(0.4), -1, 1)
    assert not model_bench.inner_flip(sweep_points(2.5), -1, 1)
    assert not model_bench.inner_flip(sweep_points(-2.5), -1, 1)


def test_sweep_table_is_read_and_checked(tmp_path):
    rows = ["skew_ps i j q settle_ps"]
    for i in range(6):
        for j in range(4):
            rows += [f"{skew} {i} {j} {decided} {settle}"
                     for skew, decided, settle in sweep_points(1.1 * (j - 1))]
    table = model_bench.read_sweep(write(tmp_path / "arbiters.txt", rows), 9)
    assert len(table) == 24
    assert model_bench.arbiter_parameters(table[(2, 3)])[0] == pytest.approx(2.5)
    assert model_bench.arbiter_parameters(table[(2, 0)])[0] == pytest.approx(-1.5)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_sweep(write(tmp_path / "short.txt", rows[:-9]), 9)
    with pytest.raises(tdc_post.BenchDataError):
        model_bench.read_sweep(write(tmp_path / "garbled.txt", rows[:5] + ["1 2 x 1 300"]), 9)


# ------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------

def brackets_around(thresholds, shift=0.0):
    return {k: (value + shift - 1.0, value + shift + 1.0)
            for k, value in thresholds.items() if k > 0}


def test_error_in_lsb_of_the_transistor_step():
    model = {k: 20.0 * k for k in range(16)}
    transistor = dict(model)
    transistor[7] = 20.0 * 7 - 4.0
    differences, worst, step = model_bench.model_errors(model, brackets_around(transistor))
    assert step == pytest.approx(20.0)
    assert differences[7] == pytest.approx(0.2)
    assert worst == pytest.approx(0.25)     # half the 2 ps bracket added


def test_largest_error_is_found_in_both_orders():
    model = {k: 20.0 * k for k in range(16)}
    first = {**model, 3: 60.0 + 6.0, 9: 180.0 - 2.0}
    second = {**model, 3: 60.0 + 2.0, 9: 180.0 - 6.0}
    assert model_bench.model_errors(model, brackets_around(first))[1] == pytest.approx(0.35)
    assert model_bench.model_errors(model, brackets_around(second))[1] == pytest.approx(0.35)
    assert model_bench.model_errors(model, brackets_around(first))[0][3] == pytest.approx(-0.3)
    assert model_bench.model_errors(model, brackets_around(second))[0][9] == pytest.approx(0.3)


def test_brackets_are_read_and_a_wide_or_missing_one_fails(tmp_path):
    rows = ["k low_ps high_ps"] + [f"{k} {20 * k - 1} {20 * k + 1}" for k in range(1, 16)]
    table = model_bench.read_brackets(write(tmp_path / "brackets.txt", rows))
    assert table[15] == (299.0, 301.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_brackets(write(tmp_path / "short.txt", rows[:-1]))
    wide = rows[:4] + ["4 70 90"] + rows[5:]
    with pytest.raises(model_bench.ModelError):
        model_bench.read_brackets(write(tmp_path / "wide.txt", wide))
    with pytest.raises(tdc_post.BenchDataError):
        model_bench.read_brackets(write(tmp_path / "garbled.txt", rows[:3] + ["3 x 61"]))


# ------------------------------------------------------------------
# Fine sweep
# ------------------------------------------------------------------

def staircase(thresholds, step=0.1, start=-20.0, stop=340.0):
    points = []
    count = int(round((stop - start) / step))
    for n in range(count + 1):
        dt = start + n * step
        points.append((dt, sum(1 for k in range(1, 16) if dt > thresholds[k])))
    return points


def test_sweep_linearity_of_a_known_staircase():
    thresholds = {k: 20.0 * k for k in range(1, 16)}
    thresholds[8] = 170.0
    step, dnl, inl = model_bench.sweep_linearity(staircase(thresholds))
    assert step == pytest.approx(20.0, abs=0.01)
    assert dnl[6] == pytest.approx(0.5, abs=0.01)       # code 7, 30 ps wide
    assert dnl[7] == pytest.approx(-0.5, abs=0.01)      # code 8, 10 ps wide
    assert inl[7] == pytest.approx(0.5, abs=0.01)


def test_sweep_that_stops_short_or_falls_back_fails():
    thresholds = {k: 20.0 * k for k in range(1, 16)}
    with pytest.raises(model_bench.ModelError):
        model_bench.sweep_linearity([point for point in staircase(thresholds) if point[1] < 15])
    falling = staircase(thresholds)
    falling[500] = (falling[500][0], 2)
    with pytest.raises(model_bench.ModelError):
        model_bench.sweep_linearity(falling)


def test_a_jump_over_a_code_gives_it_no_width():
    thresholds = {k: 20.0 * k for k in range(1, 16)}
    thresholds[9] = 200.0
    _, dnl, _ = model_bench.sweep_linearity(staircase(thresholds))
    assert dnl[8] == pytest.approx(-1.0, abs=0.01)


# ------------------------------------------------------------------
# Simulator logs
# ------------------------------------------------------------------

def test_log_faults_catch_errors_failed_measures_and_lost_conditions():
    clean = "No. of Data Rows : 794\nclk_rise            =  7.22e-11\n"
    assert model_bench.log_faults(clean) == []
    assert model_bench.log_faults(clean + " meas tran tap_up when v(s0)=0.9 rise=1 failed!\n")
    assert model_bench.log_faults("Error: measure  start_rise  when(WHEN) : out of interval\n")
    assert model_bench.log_faults("Warning : IC on non-existent node - xgrid.xa00.qs, ignored\n")


# ------------------------------------------------------------------
# Extracted grid names
# ------------------------------------------------------------------

def test_grid_nodes_are_renamed_only_for_an_extracted_grid(tmp_path):
    body = ".ic v(xgrid.xa00.qs)=0 v(xgrid.xa53.qs)=0\n"
    flat = write(tmp_path / "flat.spice", [".subckt tdc_grid VDD VSS", "M1 a b c d nfet", ".ends"])
    nested = write(tmp_path / "nested.spice", [".subckt tdc_grid VDD VSS",
                                               "XA00 VDD VSS a b tdc_arbiter", ".ends"])
    assert "xgrid.xa00_qs" in model_bench.flat_grid(body, flat)
    assert "xgrid.xa53_qs" in model_bench.flat_grid(body, flat)
    assert model_bench.flat_grid(body, nested) == body
    with pytest.raises(model_bench.ModelError):
        model_bench.flat_grid(body, write(tmp_path / "none.spice", ["* nothing"]))
