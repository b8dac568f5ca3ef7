# ------------------------------------------------------------------
# test_plot_datasheet.py  Reading and arithmetic of the datasheet plots
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plot_datasheet  # noqa: E402

PlotError = plot_datasheet.PlotError
ReadError = (PlotError, plot_datasheet.tdc_post.BenchDataError)
VALUES = os.path.join(CASES, "plot_values.csv")
TRIM = os.path.join(CASES, "plot_trim.log")


# ------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------

def ideal_thresholds(step_ps=20.0):
    return {k: k * step_ps for k in range(1, 16)}


def staircase(thresholds, step_ps=20.0, increment=0.1):
    """A fine sweep from -1 to 16 LSB; the points sit 0.03 ps off the
    increment grid so that none lands on a threshold."""
    points = []
    count = round(17 * step_ps / increment)
    for n in range(count + 1):
        dt = -step_ps + n * increment + 0.03
        points.append((dt, sum(1 for value in thresholds.values() if dt > value)))
    return points


def write_record(folder, points, dnl_shift=0.0):
    """A record folder whose log prints the sweep's own figures, the
    least DNL moved by dnl_shift."""
    os.makedirs(folder)
    with open(os.path.join(folder, "model_sweep.txt"), "w") as handle:
        handle.write("dt_ps code neg\n")
        handle.writelines(f"{dt:.4f} {code} {int(dt < 0)}\n" for dt, code in points)
    sweep = plot_datasheet.summarise_sweep(points)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(f"step_ps = {sweep.step:.3f}\n"
                     f"sweep_step_ps = {sweep.step:.3f}\n"
                     f"sweep_dnl_lsb = {min(sweep.dnl) + dnl_shift:.4f}\n"
                     f"sweep_dnl_lsb = {max(sweep.dnl):.4f}\n"
                     f"sweep_inl_lsb = {min(sweep.inl):.4f}\n"
                     f"sweep_inl_lsb = {max(sweep.inl):.4f}\n")
    return str(folder)


def sweep_with_dnl(least, greatest):
    dnl = [0.0] * 14
    dnl[2], dnl[9] = least, greatest
    return plot_datasheet.Sweep(points=[], step=20.0, dnl=dnl, inl=[0.0] * 15)


def edited(tmp_path, source, old, new, name="edited"):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return str(path)


# ------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------

def test_values_are_read_by_row_and_corner():
    values = plot_datasheet.SignoffValues(VALUES)
    steps = values.by_corner("step", "ps", plot_datasheet.CORNERS)
    assert steps["ss_cold"][:2] == pytest.approx((26.405, 26.405))
    assert steps["tt"][2] == "layout"
    assert values.by_corner("dnl", "LSB", ("tt",))["tt"][:2] == pytest.approx((-0.083, 0.121))
    assert values.by_corner("inl", "LSB", ("tt",))["tt"][:2] == pytest.approx((-0.047, 0.096))
    assert values.by_corner("model", "LSB", plot_datasheet.CORNERS)["ff_hot"][1] == pytest.approx(0.108)


def test_a_mean_over_samples_counts_under_its_corner():
    values = plot_datasheet.SignoffValues(VALUES)
    assert values.by_corner("missing_codes", "yield", ("ss_cold",))["ss_cold"][0] == 1


def test_missing_row_corner_or_unit_fails():
    values = plot_datasheet.SignoffValues(VALUES)
    with pytest.raises(PlotError, match="no row 'dnl_slow_cold'"):
        values.by_corner("dnl_slow_cold", "LSB", ("ss_cold",))
    with pytest.raises(PlotError, match="no value at ss_cold"):
        values.by_corner("dnl", "LSB", ("tt", "ss_cold"))
    with pytest.raises(PlotError, match="not ps"):
        values.by_corner("dnl", "ps", ("tt",))


@pytest.mark.parametrize("old, new", [
    ("step,ss_cold,26.405,ps", "step,ss_cold,26.4O5,ps"),        # letter O for zero
    ("step,ss_cold,26.405,ps", "step,ss_cold,nan,ps"),
    ("dnl,tt,0.121,LSB,layout", "dnl,tt,0.121,LSB"),
    ("model,tt,0.142,LSB,layout", "model,tt,0.142,LSB,drawn"),
    ("row,where,value", "row,corner,value"),
])
def test_garbled_values_fail(tmp_path, old, new):
    with pytest.raises(PlotError):
        plot_datasheet.SignoffValues(edited(tmp_path, VALUES, old, new))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.SignoffValues(str(tmp_path / "values.csv"))


# ------------------------------------------------------------------
# Trim record
# ------------------------------------------------------------------

def test_trim_record_is_read():
    trim = plot_datasheet.read_trim(TRIM)
    assert sorted(trim.steps) == list(range(16))
    assert trim.steps[0] == pytest.approx(21.412)
    assert trim.steps[15] == pytest.approx(19.645)
    assert trim.held == 10


@pytest.mark.parametrize("old, new", [
    ("code  7  step 20.566 ps\n", ""),                          # a code missing
    ("code  7  step 20.566 ps", "code  7  step 20.5.66 ps"),
    ("code  7  step 20.566 ps", "code  7  step  ps"),
    ("code  7  step 20.566 ps", "code  6  step 20.566 ps"),     # a code twice
    ("trim_code_held = 10\n", ""),
    ("trim_code_held = 10", "trim_code_held = 10.5"),
    ("step_held_ps = 20.211", "step_held_ps = 20.330"),        # not the held code's step
])
def test_broken_trim_record_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        plot_datasheet.read_trim(edited(tmp_path, TRIM, old, new))


def test_missing_trim_record_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.read_trim(str(tmp_path / "command.log"))


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

def test_narrowest_code_of_a_known_staircase():
    thresholds = ideal_thresholds()
    thresholds[8] = 150.0                       # code 7 is 10 ps wide, code 8 is 30 ps
    sweep = plot_datasheet.summarise_sweep(staircase(thresholds))
    assert sweep.step == pytest.approx(20.0, abs=0.01)
    code, width = sweep.narrowest
    assert code == 7
    assert width == pytest.approx(0.5, abs=0.01)
    assert max(sweep.dnl) == pytest.approx(0.5, abs=0.01)


def test_ideal_staircase_has_full_width_codes():
    sweep = plot_datasheet.summarise_sweep(staircase(ideal_thresholds(26.0), 26.0))
    assert sweep.narrowest[1] == pytest.approx(1.0, abs=0.01)
    assert sweep.increment == pytest.approx(0.1)


def test_record_is_read_and_checked_against_its_log(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[4] = 75.0
    folder = write_record(tmp_path / "tt", staircase(thresholds))
    sweep = plot_datasheet.read_model_record(folder)
    assert min(sweep.dnl) == pytest.approx(-0.25, abs=0.01)

    stale = write_record(tmp_path / "stale", staircase(thresholds), dnl_shift=0.01)
    with pytest.raises(PlotError, match="sweep_dnl_lsb"):
        plot_datasheet.read_model_record(stale)


@pytest.mark.parametrize("removed", ["model_sweep.txt", "command.log", None])
def test_missing_record_file_fails(tmp_path, removed):
    folder = write_record(tmp_path / "tt", staircase(ideal_thresholds()))
    if removed:
        os.remove(os.path.join(folder, removed))
    else:
        folder = str(tmp_path / "ff_hot")
    with pytest.raises(ReadError, match="missing"):
        plot_datasheet.read_model_record(folder)


# ------------------------------------------------------------------
# Mismatch summary
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    ((-0.31, 0.12), (-0.18, 0.27)),
    ((-0.18, 0.27), (-0.31, 0.12)),
])
def test_worst_sample_is_found_in_either_order(first, second):
    samples = {1: sweep_with_dnl(*first), 2: sweep_with_dnl(*second)}
    worse = 1 if first[0] < second[0] else 2
    other = 3 - worse
    summary = plot_datasheet.mismatch_summary(samples)
    assert summary["least"] == (worse, pytest.approx(-0.31))
    assert summary["worst"] == (worse, pytest.approx(0.31))
    assert summary["greatest"] == (other, pytest.approx(0.27))
    assert summary["narrowest"] == (worse, 3, pytest.approx(0.69))


def test_worst_sample_by_the_greatest_dnl():
    samples = {4: sweep_with_dnl(-0.10, 0.42), 9: sweep_with_dnl(-0.35, 0.05)}
    assert plot_datasheet.mismatch_summary(samples)["worst"][0] == 4
    assert plot_datasheet.mismatch_summary(samples)["narrowest"][0] == 9


# ------------------------------------------------------------------
# Script
# ------------------------------------------------------------------

def test_reading_does_not_import_matplotlib():
    code = "import sys, plot_datasheet; sys.exit('matplotlib' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                            cwd=os.path.join(HERE, "..", "doc"))
    assert result.returncode == 0, result.stderr


def test_missing_mismatch_record_stops_the_script(tmp_path, capsys):
    records = tmp_path / "records"
    for corner in plot_datasheet.CORNERS:
        write_record(records / "transfer" / "spec" / "model_record" / corner,
                     staircase(ideal_thresholds()))
    trim = records / "trim" / "spec" / "trim_record" / "tt"
    trim.mkdir(parents=True)
    with open(TRIM) as handle:
        (trim / "command.log").write_text(handle.read())

    status = plot_datasheet.main([VALUES, str(records), str(tmp_path / "out")])
    assert status == 1
    assert "ss_cold_sample_1: missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
