# ------------------------------------------------------------------
# test_tdc_post.py  Known answers for the transfer and codes figures
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdc_post  # noqa: E402

VDD = 1.8
B_ENC = 1.5
READ_NS = 4.9
PERIOD_NS = 5.0
PERIOD = 5e-9
FALL = 3.0e-9
ARM_RISE = 0.2e-9
STEP = 1e-12


# ------------------------------------------------------------------
# Synthetic bench results
# ------------------------------------------------------------------

def ideal(step_ps=20.0, offset_ps=0.0):
    return {k: k * step_ps + offset_ps for k in range(16)}


def ratio_error(error):
    """Thresholds of a grid whose t1/t2 is 4/3 times (1 + error)."""
    t1, t2 = 80.0 * (1 + error), 60.0
    table = {}
    for k, (i, j) in tdc_post.POSITION.items():
        table[k] = (i + 1) * t1 - (j + 1) * t2
    return table


def write_thresholds(folder, table, name="thresholds.txt"):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("k i j threshold_ps\n")
        for k in sorted(table):
            i, j = tdc_post.POSITION[k]
            handle.write(f"{k} {i} {j} {table[k]}\n")


def ramp(points, time):
    """Piecewise-linear signal through (time, value) points, held at the ends."""
    values = []
    for now in time:
        value = points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if now >= t1:
                value = v1
            elif now > t0:
                value = v0 + (v1 - v0) * (now - t0) / (t1 - t0)
                break
        values.append(value)
    return values


def edges(initial, changes, rise=20e-12):
    """Points for a logic signal that moves to each level at each time."""
    points = [(0.0, initial)]
    level = initial
    for when, new in sorted(changes):
        points.append((when, level))
        points.append((when + rise, new))
        level = new
    return points


def write_transfer(folder, conversions, table, codes_read, settle, rest_low_ns=0.3,
                   rest_high_ns=0.2, arm_fall_ns=3.3):
    """Two or more conversions with a known settling time of Q and known rests.

    settle[n] is the time after STOP at which the last used Q of
    conversion n moves to its new level. ARM rises 0.2 ns and falls
    arm_fall_ns after each period's start, each crossing half supply
    10 ps into its edge.
    """
    count = len(conversions)
    end = count * PERIOD + 2e-9
    time = [index * 5 * STEP for index in range(int(end / (5 * STEP)) + 1)]
    columns = {"vdd": [VDD] * len(time)}

    with open(os.path.join(folder, "conversions.txt"), "w") as handle:
        handle.write("n clk_s start_s stop_s fall_s dt_s fixed_code\n")
        for n, (dt_ps, fixed) in enumerate(conversions):
            clk = n * PERIOD
            start = clk + 0.5e-9
            stop = start + dt_ps * 1e-12 if dt_ps is not None else -1
            fall = clk + FALL
            dt = dt_ps * 1e-12 if dt_ps is not None else 0.0
            handle.write(f"{n} {clk} {start} {stop} {fall} {dt} {fixed}\n")

    # every used Q toggles in every conversion, the last one at settle[n]
    used = sorted({"q%d%d" % tdc_post.POSITION[k] for k in tdc_post.POSITION})
    for position, name in enumerate(used):
        changes = []
        level = 0.0
        for n, (dt_ps, _) in enumerate(conversions):
            stop = n * PERIOD + 0.5e-9 + (dt_ps or 0) * 1e-12 + 20e-12
            lag = settle[n] * position / (len(used) - 1)
            level = VDD - level
            changes.append((stop + lag, level))
        columns[name] = ramp(edges(0.0, changes), time)

    for bit in range(4):
        changes = [(n * PERIOD + 1.5e-9, VDD * ((code >> bit) & 1))
                   for n, code in enumerate(codes_read)]
        columns[f"code{bit}"] = ramp(edges(0.0, changes), time)
    columns["neg"] = [0.0] * len(time)

    # pins: 50 percent of a 40 ps edge lies 20 ps after the nominal time
    start_edges, stop_edges = [], []
    for n, (dt_ps, _) in enumerate(conversions):
        start = n * PERIOD + 0.5e-9
        start_edges += [(start, VDD), (n * PERIOD + FALL, 0.0)]
        if dt_ps is not None:
            stop_edges += [(start + dt_ps * 1e-12, VDD), (n * PERIOD + FALL, 0.0)]
    columns["start"] = ramp(edges(0.0, start_edges, rise=40e-12), time)
    columns["stop"] = ramp(edges(0.0, stop_edges, rise=40e-12), time)

    arm_edges = []
    for n in range(count + 1):
        arm_edges += [(n * PERIOD + ARM_RISE, VDD), (n * PERIOD + arm_fall_ns * 1e-9, 0.0)]
    columns["arm"] = ramp(edges(0.0, arm_edges), time)

    low, high = [], []
    for n in range(count):
        clk = n * PERIOD
        low += [(clk + 0.6e-9, VDD), (clk + FALL + rest_low_ns * 1e-9, 0.0)]
        high += [(clk + 0.8e-9, 0.0), (clk + FALL + rest_high_ns * 1e-9, VDD)]
    columns["rest_low_s0"] = ramp(edges(0.0, low), time)
    columns["rest_high_xa00_outp"] = ramp(edges(VDD, high), time)

    names = list(columns)
    with open(os.path.join(folder, "wave.dat"), "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, now in enumerate(time):
            row = " ".join(f"{columns[name][index]:.6e}" for name in names)
            handle.write(f" {now:.9e} {row}\n")
    write_thresholds(folder, table)


def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def both_orders(tmp_path, first, second):
    """Two runs whose conversions settle in the given lags, in both orders."""
    folders = []
    for name, settle in (("a", first), ("b", second)):
        folder = tmp_path / name
        folder.mkdir()
        write_transfer(folder, [(50, -1), (290, -1)], ideal(), [2, 14], settle)
        folders.append(folder)
    return folders


def run_transfer(folder):
    lines = []
    tdc_post.transfer(str(folder), B_ENC, READ_NS, PERIOD_NS, out=lines.append)
    return figures(lines)


# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

def test_ideal_transfer_has_a_20ps_step_and_no_error():
    step, dnl, inl = tdc_post.linearity(ideal())
    assert step == pytest.approx(20.0, abs=1e-9)
    assert max(abs(x) for x in dnl) < 1e-9
    assert max(abs(x) for x in inl) < 1e-9


def test_ratio_error_of_three_percent_moves_codes_4_8_12():
    step, dnl, _ = tdc_post.linearity(ratio_error(0.03))
    for code in (4, 8, 12):
        assert dnl[code - 1] == pytest.approx(-0.271, abs=0.003)
    others = [dnl[code - 1] for code in range(1, 15) if code not in (4, 8, 12)]
    assert min(others) == pytest.approx(0.074, abs=0.003)
    assert step == pytest.approx(20.857, abs=0.01)


def test_ratio_error_sign_swaps_the_dnl_sign():
    _, dnl, _ = tdc_post.linearity(ratio_error(-0.03))
    assert dnl[3] == pytest.approx(0.296, abs=0.003)


def test_common_offset_is_reported_with_its_sign(tmp_path):
    table = ideal(offset_ps=5.0)
    write_transfer(tmp_path, [(50, -1), (290, -1)], table, [2, 14], [0.4e-9, 0.4e-9])
    found = run_transfer(tmp_path)
    assert found["offset_lsb"][0] == pytest.approx(0.25, abs=1e-3)
    assert found["step_ps"][0] == pytest.approx(20.0, abs=1e-6)


def test_expected_code_counts_thresholds_below_the_interval():
    table = ideal()
    assert tdc_post.expected_code(-2.0, table) == 0
    assert tdc_post.expected_code(22.0, table) == 1
    assert tdc_post.expected_code(298.0, table) == 14
    assert tdc_post.expected_code(322.0, table) == 15


# ------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------

def test_settling_of_a_rising_and_a_falling_edge():
    time = [index * STEP for index in range(2001)]
    rising = ramp([(0, 0.0), (1.0e-9, 0.0), (1.1e-9, VDD)], time)
    falling = ramp([(0, VDD), (1.0e-9, VDD), (1.1e-9, 0.0)], time)
    band = 0.1 * VDD
    rise = tdc_post.settled_since(time, rising, 0.5e-9, 2e-9, VDD, band)
    fall = tdc_post.settled_since(time, falling, 0.5e-9, 2e-9, 0.0, band)
    assert rise == pytest.approx(1.09e-9, abs=0.5e-12)
    assert fall == pytest.approx(1.09e-9, abs=0.5e-12)
    assert tdc_post.settled_since(time, rising, 0.5e-9, 2e-9, 0.0, band) is None


def test_valid_time_takes_the_slowest_conversion_in_either_order(tmp_path):
    for folder in both_orders(tmp_path, [0.3e-9, 0.7e-9], [0.7e-9, 0.3e-9]):
        found = run_transfer(folder)
        # last Q reaches 90 percent 0.9 * 20 ps after it starts to move
        assert found["valid_ns"][0] == pytest.approx(0.7 + 0.018 + B_ENC, abs=2e-3)


def test_decision_margin_is_arm_fall_less_the_last_settling(tmp_path):
    first, second = both_orders(tmp_path, [0.3e-9, 1.2e-9], [1.2e-9, 0.3e-9])
    # start 0.5 ns, stop pin 20 ps after the nominal stop, settled 18 ps into the edge
    for folder, dt in ((first, 290), (second, 50)):
        found = run_transfer(folder)
        settled = 0.5 + dt * 1e-3 + 0.020 + 1.2 + 0.018
        assert found["decision_margin_ps"][0] == pytest.approx((3.31 - settled) * 1000, abs=2)


def test_decision_margin_follows_a_later_arm_fall(tmp_path):
    margins = []
    for name, arm_fall in (("early", 2.8), ("late", 3.6)):
        folder = tmp_path / name
        folder.mkdir()
        write_transfer(folder, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2,
                       arm_fall_ns=arm_fall)
        margins.append(run_transfer(folder)["decision_margin_ps"][0])
    assert margins[1] - margins[0] == pytest.approx(800, abs=2)


def test_arm_that_never_falls_fails(tmp_path):
    write_transfer(tmp_path, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2,
                   arm_fall_ns=5.5)
    with pytest.raises(tdc_post.BenchDataError):
        run_transfer(tmp_path)


def test_wave_without_arm_fails(tmp_path):
    write_transfer(tmp_path, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2)
    path = tmp_path / "wave.dat"
    path.write_text(path.read_text().replace(" arm ", " clk ", 1))
    with pytest.raises(tdc_post.BenchDataError):
        run_transfer(tmp_path)


def test_reset_margin_is_the_next_arm_rise_less_the_last_rest(tmp_path):
    table = ideal()
    write_transfer(tmp_path, [(50, -1), (290, -1)], table, [2, 14], [0.3e-9, 0.3e-9],
                   rest_low_ns=0.5, rest_high_ns=0.2)
    found = run_transfer(tmp_path)
    # next ARM rise crosses 5.21 ns, tap at rest 3.0 + 0.5 + 0.018 ns
    assert found["reset_ps"][0] == pytest.approx((5.21 - 3.518) * 1000, abs=2)


def test_reset_margin_takes_the_slower_node_in_either_order(tmp_path):
    margins = []
    for name, low_ns, high_ns in (("a", 0.9, 0.2), ("b", 0.2, 0.9)):
        folder = tmp_path / name
        folder.mkdir()
        write_transfer(folder, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2,
                       rest_low_ns=low_ns, rest_high_ns=high_ns)
        margins.append(run_transfer(folder)["reset_ps"][0])
    assert margins[0] == pytest.approx((5.21 - 3.918) * 1000, abs=2)
    assert margins[1] == pytest.approx(margins[0], abs=2)


def test_reset_margin_is_negative_when_a_node_is_late(tmp_path):
    table = ideal()
    write_transfer(tmp_path, [(50, -1), (290, -1)], table, [2, 14], [0.3e-9] * 2,
                   rest_low_ns=2.5)
    found = run_transfer(tmp_path)
    assert found["reset_ps"][0] == pytest.approx((5.21 - 5.518) * 1000, abs=2)


def test_code_errors_count_a_wrong_code_and_fixed_codes(tmp_path):
    table = ideal()
    # 50 ps reads 3 (expected 2); the out-of-range interval must read 15
    write_transfer(tmp_path, [(50, -1), (322, 15), (None, 15)], table, [3, 15, 14],
                   [0.3e-9] * 3)
    found = run_transfer(tmp_path)
    assert found["code_errors"][0] == 2
    assert found["dnl_lsb"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_neg_is_judged_only_away_from_its_threshold(tmp_path):
    table = ideal()
    table[0] = -1.5
    near = tmp_path / "near"
    far = tmp_path / "far"
    near.mkdir()
    far.mkdir()
    # NEG reads 0 in every conversion of the synthetic wave
    write_transfer(near, [(-1.0, 0), (290, -1)], table, [0, 14], [0.3e-9] * 2)
    write_transfer(far, [(-4.0, 0), (290, -1)], table, [0, 14], [0.3e-9] * 2)
    assert run_transfer(near)["neg_errors"] == [0]
    assert run_transfer(far)["neg_errors"] == [1]


# ------------------------------------------------------------------
# Codes bench
# ------------------------------------------------------------------

def write_codes(folder, table, seen):
    write_thresholds(folder, table, name="predicted.txt")
    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        handle.write("dt_ps code\n")
        for code in seen:
            handle.write(f"{code * 20.0 + 10.0} {code}\n")


def run_codes(folder):
    lines = []
    tdc_post.codes(str(folder), out=lines.append)
    return figures(lines)


def test_all_codes_seen_and_the_narrowest_width(tmp_path):
    table = ideal()
    table[7] = 7 * 20.0 + 6.0     # code 6 widens to 1.3, code 7 narrows to 0.7
    write_codes(tmp_path, table, range(16))
    found = run_codes(tmp_path)
    assert found["no_missing"] == [1]
    assert found["narrowest_code_lsb"][0] == pytest.approx(0.7, abs=1e-6)


def test_a_code_not_seen_is_missing(tmp_path):
    write_codes(tmp_path, ideal(), [code for code in range(16) if code != 9])
    assert run_codes(tmp_path)["no_missing"] == [0]


def test_ideal_prediction_gives_a_20ps_step_and_no_error(tmp_path):
    write_codes(tmp_path, ideal(), range(16))
    found = run_codes(tmp_path)
    assert found["step_ps"][0] == pytest.approx(20.0, abs=1e-6)
    assert found["inl_worst_lsb"][0] == pytest.approx(0.0, abs=1e-6)
    assert found["narrowest_code_lsb"][0] == pytest.approx(1.0, abs=1e-6)
    assert found["narrow_ok"] == [1]


def test_a_code_of_0_2_lsb_is_too_narrow(tmp_path):
    table = ideal()
    table[8] = 8 * 20.0 - 16.0    # code 7 narrows to 0.2, code 8 widens to 1.8
    write_codes(tmp_path, table, range(16))
    found = run_codes(tmp_path)
    assert found["narrowest_code_lsb"][0] == pytest.approx(0.2, abs=1e-6)
    assert found["narrow_ok"] == [0]
    assert found["step_ps"][0] == pytest.approx(20.0, abs=1e-6)
    assert found["inl_worst_lsb"][0] == pytest.approx(-0.8, abs=1e-6)


def test_narrow_ok_turns_at_0_3_lsb(tmp_path):
    for name, width, passed in (("below", 0.28, 0), ("above", 0.32, 1)):
        folder = tmp_path / name
        folder.mkdir()
        table = ideal()
        table[8] = table[7] + width * 20.0
        write_codes(folder, table, range(16))
        found = run_codes(folder)
        assert found["narrowest_code_lsb"][0] == pytest.approx(width, abs=1e-6)
        assert found["narrow_ok"] == [passed]


def test_a_40ps_grid_doubles_the_step_but_not_the_widths(tmp_path):
    # the offset keeps a step taken from T15 alone from passing
    table = ideal(step_ps=40.0, offset_ps=7.0)
    table[8] -= 32.0              # code 7 narrows to 0.2
    write_codes(tmp_path, table, range(16))
    found = run_codes(tmp_path)
    assert found["step_ps"][0] == pytest.approx(40.0, abs=1e-3)
    assert found["narrowest_code_lsb"][0] == pytest.approx(0.2, abs=1e-6)
    assert found["narrow_ok"] == [0]
    assert found["inl_worst_lsb"][0] == pytest.approx(-0.8, abs=1e-6)


def test_worst_inl_keeps_its_sign_in_either_order(tmp_path):
    cases = (
        ("a", {5: -0.42, 10: +0.30}, -0.42),
        ("b", {5: +0.42, 10: -0.30}, +0.42),
        ("c", {5: +0.30, 10: -0.42}, -0.42),
        ("d", {5: -0.30, 10: +0.42}, +0.42),
    )
    for name, moves, worst in cases:
        folder = tmp_path / name
        folder.mkdir()
        table = ideal()
        for k, lsb in moves.items():
            table[k] += lsb * 20.0
        write_codes(folder, table, range(16))
        found = run_codes(folder)
        assert found["inl_worst_lsb"][0] == pytest.approx(worst, abs=1e-6)
        assert found["step_ps"][0] == pytest.approx(20.0, abs=1e-6)


# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------

def test_missing_threshold_file_fails(tmp_path):
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.read_thresholds(str(tmp_path / "thresholds.txt"))
    assert tdc_post.main(["tdc_post.py", "transfer", str(tmp_path)]) == 1


def test_garbled_threshold_line_fails(tmp_path):
    write_thresholds(tmp_path, ideal())
    path = tmp_path / "thresholds.txt"
    text = path.read_text().replace("3 2 2 60.0", "3 2 2 6O.0")
    path.write_text(text)
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.read_thresholds(str(path))


def test_missing_threshold_row_fails(tmp_path):
    table = ideal()
    del table[11]
    write_thresholds(tmp_path, table)
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.read_thresholds(str(tmp_path / "thresholds.txt"))


def test_threshold_at_the_wrong_position_fails(tmp_path):
    write_thresholds(tmp_path, ideal())
    path = tmp_path / "thresholds.txt"
    path.write_text(path.read_text().replace("5 1 0 ", "5 0 1 "))
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.read_thresholds(str(path))


def test_truncated_wave_fails(tmp_path):
    write_transfer(tmp_path, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2)
    path = tmp_path / "wave.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(tdc_post.BenchDataError):
        run_transfer(tmp_path)


def test_wave_without_the_stop_pin_fails(tmp_path):
    write_transfer(tmp_path, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2)
    path = tmp_path / "wave.dat"
    path.write_text(path.read_text().replace(" stop ", " stop_source ", 1))
    with pytest.raises(tdc_post.BenchDataError):
        run_transfer(tmp_path)


def test_pin_edge_is_the_rising_crossing_after_the_nominal_time():
    time = [index * STEP for index in range(3001)]
    values = ramp(edges(0.0, [(1.0e-9, VDD), (2.0e-9, 0.0)], rise=40e-12), time)
    assert tdc_post.pin_edge(time, values, 0.98e-9, VDD / 2) == pytest.approx(1.02e-9, abs=0.1e-12)
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.pin_edge(time, values, 2.2e-9, VDD / 2)


def test_crossing_tells_the_rising_from_the_falling_edge():
    time = [index * STEP for index in range(3001)]
    values = ramp(edges(0.0, [(1.0e-9, VDD), (2.0e-9, 0.0)], rise=40e-12), time)
    assert tdc_post.crossing(time, values, 0.5e-9, VDD / 2, True, 2e-9) == pytest.approx(
        1.02e-9, abs=0.1e-12)
    assert tdc_post.crossing(time, values, 0.5e-9, VDD / 2, False, 2e-9) == pytest.approx(
        2.02e-9, abs=0.1e-12)
    with pytest.raises(tdc_post.BenchDataError):
        tdc_post.crossing(time, values, 0.5e-9, VDD / 2, False, 1e-9)


def test_wave_without_rest_nodes_fails(tmp_path):
    write_transfer(tmp_path, [(50, -1), (290, -1)], ideal(), [2, 14], [0.3e-9] * 2)
    path = tmp_path / "wave.dat"
    text = path.read_text().replace("rest_low_s0", "tap_s0").replace(
        "rest_high_xa00_outp", "xa00_outp")
    path.write_text(text)
    with pytest.raises(tdc_post.BenchDataError):
        run_transfer(tmp_path)


def test_code_outside_the_range_fails(tmp_path):
    write_codes(tmp_path, ideal(), range(16))
    path = tmp_path / "codes.txt"
    path.write_text(path.read_text() + "400.0 16\n")
    with pytest.raises(tdc_post.BenchDataError):
        run_codes(tmp_path)


def test_missing_predicted_thresholds_fail(tmp_path):
    write_codes(tmp_path, ideal(), range(16))
    (tmp_path / "predicted.txt").unlink()
    with pytest.raises(tdc_post.BenchDataError):
        run_codes(tmp_path)
    assert tdc_post.main(["tdc_post.py", "codes", str(tmp_path)]) == 1


def test_garbled_or_short_predicted_thresholds_fail(tmp_path):
    write_codes(tmp_path, ideal(), range(16))
    path = tmp_path / "predicted.txt"
    text = path.read_text()
    broken = (
        text.replace("3 2 2 60.0", "3 2 2 6O.0"),
        text.replace("9 2 0 180.0", "9 2 0 nan"),
        text.replace("15 5 2 300.0\n", ""),
        text.replace("15 5 2 300.0", "15 5 2"),
    )
    for garbled in broken:
        assert garbled != text
        path.write_text(garbled)
        with pytest.raises(tdc_post.BenchDataError):
            run_codes(tmp_path)


def test_predicted_thresholds_that_fall_with_k_fail(tmp_path):
    write_codes(tmp_path, {k: (15 - k) * 20.0 for k in range(16)}, range(16))
    with pytest.raises(tdc_post.BenchDataError):
        run_codes(tmp_path)
