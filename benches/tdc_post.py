#!/usr/bin/env python3
# ------------------------------------------------------------------
# tdc_post.py  Transfer and code figures from the bench results
# ------------------------------------------------------------------
"""Figures of the transfer and codes benches.

The decks write plain tables into their run folder and this script turns
them into "name = number" lines. Any missing, short or garbled input is an
error, so a broken run can never print a passing figure.
"""

import math
import os
import sys

THRESHOLDS = 15
CODES = THRESHOLDS + 1

# Grid position of threshold k, T(i, j) = (4i - 3j + 1) LSB; k = 0 is NEG
POSITION = {
    0: (2, 3),
    1: (0, 0), 2: (1, 1), 3: (2, 2), 4: (3, 3), 5: (1, 0),
    6: (2, 1), 7: (3, 2), 8: (4, 3), 9: (2, 0), 10: (3, 1),
    11: (4, 2), 12: (5, 3), 13: (3, 0), 14: (4, 1), 15: (5, 2),
}

SETTLE_BAND = 0.1      # share of the supply around a settled level
NARROW_LSB  = 0.3      # least code width in LSB that passes


class BenchDataError(Exception):
    """A result file that is missing, short or unreadable."""


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def _rows(path, columns):
    if not os.path.isfile(path):
        raise BenchDataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BenchDataError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if header != columns:
        raise BenchDataError(f"{path}: header {header}, expected {columns}")
    for number, fields in enumerate(body, start=2):
        rows.append(dict(zip(columns, _numbers(path, number, fields, len(columns)))))
    return rows


def _numbers(path, number, fields, count):
    """The fields of one line as finite numbers, or an error naming the line."""
    if len(fields) != count:
        raise BenchDataError(f"{path}:{number}: {len(fields)} fields")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise BenchDataError(f"{path}:{number}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchDataError(f"{path}:{number}: not a finite number")
    return values


def read_thresholds(path):
    """Threshold of every position in ps, keyed by k (0 is NEG)."""
    table = {}
    for row in _rows(path, ["k", "i", "j", "threshold_ps"]):
        k = int(row["k"])
        if k not in POSITION or (int(row["i"]), int(row["j"])) != POSITION[k]:
            raise BenchDataError(f"{path}: k={k} at ({row['i']:g}, {row['j']:g})")
        if k in table:
            raise BenchDataError(f"{path}: k={k} twice")
        table[k] = row["threshold_ps"]
    missing = sorted(set(range(1, CODES)) - set(table))
    if missing:
        raise BenchDataError(f"{path}: no threshold for k={missing}")
    return table


def read_conversions(path):
    columns = ["n", "clk_s", "start_s", "stop_s", "fall_s", "dt_s", "fixed_code"]
    rows = _rows(path, columns)
    if not rows:
        raise BenchDataError(f"{path}: no conversion")
    return rows


def read_wave(path):
    """wrdata output with one time column and named vectors."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise BenchDataError(f"{path}: no 'time' header")
        names = [name.lower() for name in header[1:]]
        columns = {name: [] for name in names}
        time = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            values = _numbers(path, number, fields, len(header))
            time.append(values[0])
            for name, value in zip(names, values[1:]):
                columns[name].append(value)
    if len(time) < 2:
        raise BenchDataError(f"{path}: fewer than two points")
    return time, columns


def vector(columns, name):
    for key in (name.lower(), f"v({name})".lower()):
        if key in columns:
            return columns[key]
    raise BenchDataError(f"wave has no {name}")


# ------------------------------------------------------------------
# Transfer arithmetic
# ------------------------------------------------------------------

def linearity(thresholds):
    """Step in ps, and DNL of codes 1..14 and end-point INL of T1..T15 in LSB."""
    t = [thresholds[k] for k in range(1, CODES)]
    step = (t[-1] - t[0]) / (THRESHOLDS - 1)
    if not step > 0:
        raise BenchDataError(f"step {step} ps is not positive")
    dnl = [(t[k + 1] - t[k]) / step - 1 for k in range(THRESHOLDS - 1)]
    inl = [(t[k] - t[0]) / step - k for k in range(THRESHOLDS)]
    return step, dnl, inl


def expected_code(dt_ps, thresholds):
    """Code that the measured thresholds give for an interval."""
    return sum(1 for k in range(1, CODES) if dt_ps > thresholds[k])


def code_widths(thresholds, step):
    """Width of codes 1..14 in LSB, from thresholds in any order."""
    ordered = sorted(thresholds[k] for k in range(1, CODES))
    return [(ordered[k + 1] - ordered[k]) / step for k in range(THRESHOLDS - 1)]


# ------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------

def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BenchDataError(f"{when:.4g} s is outside the wave")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def settled_since(time, values, start, end, level, band):
    """Last time in [start, end] at which the signal enters level +- band.

    Returns start if the signal stays inside the band over the window, and
    None if it is outside the band at end.
    """
    if abs(value_at(time, values, end) - level) > band:
        return None
    last = start
    previous_time = start
    previous_value = value_at(time, values, start)
    for index in range(len(time)):
        now = time[index]
        if now <= start:
            continue
        if now > end:
            now, value = end, value_at(time, values, end)
        else:
            value = values[index]
        outside_before = abs(previous_value - level) > band
        outside_now = abs(value - level) > band
        if outside_before and not outside_now:
            edge = level + band if previous_value > level else level - band
            share = (edge - previous_value) / (value - previous_value)
            last = previous_time + share * (now - previous_time)
        previous_time, previous_value = now, value
        if now >= end:
            break
    return last


def crossing(time, values, after, level, rising, within):
    """First crossing of level in the given direction in (after, after + within]."""
    previous_time = after
    previous_value = value_at(time, values, after)
    for now, value in zip(time, values):
        if now <= after:
            continue
        if now > after + within:
            break
        if rising and previous_value < level <= value or \
                not rising and previous_value > level >= value:
            share = (level - previous_value) / (value - previous_value)
            return previous_time + share * (now - previous_time)
        previous_time, previous_value = now, value
    edge = "rising" if rising else "falling"
    raise BenchDataError(f"no {edge} edge within {within * 1e9:.3g} ns of {after:.4g} s")


def pin_edge(time, values, nominal, level):
    """First rising crossing of level at or after nominal, within 1 ns."""
    if value_at(time, values, nominal) >= level:
        raise BenchDataError(f"pin already high at {nominal:.4g} s")
    return crossing(time, values, nominal, level, True, 1e-9)


def read_code(time, columns, when, vdd, bits):
    code = 0
    for bit, name in enumerate(bits):
        if value_at(time, vector(columns, name), when) > vdd / 2:
            code |= 1 << bit
    return code


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def transfer(folder, b_enc_ns, read_ns, period_ns, out=print):
    thresholds = read_thresholds(os.path.join(folder, "thresholds.txt"))
    conversions = read_conversions(os.path.join(folder, "conversions.txt"))
    time, columns = read_wave(os.path.join(folder, "wave.dat"))
    vdd = vector(columns, "vdd")[0]
    band = SETTLE_BAND * vdd

    step, dnl, inl = linearity(thresholds)
    out(f"step_ps = {step:.3f}")
    out(f"dnl_lsb = {min(dnl):.4f}")
    out(f"dnl_lsb = {max(dnl):.4f}")
    out(f"inl_lsb = {min(inl):.4f}")
    out(f"inl_lsb = {max(inl):.4f}")

    errors = {k: thresholds[k] / step - k for k in range(1, CODES)}
    out(f"offset_lsb = {sum(errors.values()) / THRESHOLDS:.4f}")
    for k in range(1, CODES):
        out(f"threshold_error_lsb_k{k:02d} = {errors[k]:.4f}")

    used = sorted({"q%d%d" % POSITION[k] for k in POSITION})
    code_bits = ["code0", "code1", "code2", "code3"]
    code_errors = 0
    neg_errors = 0
    valid = []
    margins = []
    decisions = []
    start_pin = vector(columns, "start")
    stop_pin = vector(columns, "stop")
    arm = vector(columns, "arm")
    period = period_ns * 1e-9
    for index, row in enumerate(conversions):
        clk, stop = row["clk_s"], row["stop_s"]
        if stop >= 0:
            stop = pin_edge(time, stop_pin, stop, vdd / 2)
        read_at = clk + read_ns * 1e-9
        dt_ps = row["dt_s"] * 1e12
        if row["fixed_code"] >= 0:
            expected = int(row["fixed_code"])
        else:
            expected = expected_code(dt_ps, thresholds)
        code = read_code(time, columns, read_at, vdd, code_bits)
        neg = value_at(time, vector(columns, "neg"), read_at) > vdd / 2
        if code != expected:
            code_errors += 1
        # NEG is judged only 0.1 LSB or more from its own threshold
        if stop >= 0 and 0 in thresholds and abs(dt_ps - thresholds[0]) >= 0.1 * step:
            if neg != (dt_ps < thresholds[0]):
                neg_errors += 1

        settle = None
        if stop >= 0:
            settle = stop
            for name in used:
                values = vector(columns, name)
                level = vdd if value_at(time, values, read_at) > vdd / 2 else 0.0
                since = settled_since(time, values, stop, read_at, level, band)
                settle = read_at if since is None else max(settle, since)
            valid.append((settle - stop) * 1e9 + b_enc_ns)
            arm_fall = crossing(time, arm, clk, vdd / 2, False, period)
            decisions.append(arm_fall - settle)

        # An armed arbiter with a tap still high decides at once, so rest
        # is due at the next ARM rise, ahead of the next START.
        if index + 1 < len(conversions):
            next_arm = crossing(time, arm, conversions[index + 1]["clk_s"], vdd / 2, True, period)
            margins.append(reset_margin(time, columns, row["fall_s"], next_arm, vdd, band))

        shown = "-" if settle is None else f"{(settle - stop) * 1e9:.3f}"
        print(f"conversion {int(row['n']):2d}  dt {dt_ps:8.2f} ps  "
              f"code {code:2d} expected {expected:2d}  settle {shown} ns")

    if not valid or not margins:
        raise BenchDataError("no conversion with a stop edge, or only one conversion")
    out(f"code_errors = {code_errors}")
    out(f"neg_errors = {neg_errors}")
    out(f"valid_ns = {max(valid):.4f}")
    out(f"decision_margin_ps = {min(decisions) * 1e12:.1f}")
    out(f"reset_ps = {min(margins) * 1e12:.1f}")


def reset_margin(time, columns, fall, deadline, vdd, band):
    """Time from the last node's return to rest until the deadline.

    The deck names every node that must come to rest rest_low_* or
    rest_high_*. A node still away from rest at the deadline gives a
    negative margin, measured to the moment it does reach rest.
    """
    latest = fall
    watched = [name for name in columns if name.startswith("rest_")]
    if not watched:
        raise BenchDataError("wave has no rest_low_ or rest_high_ node")
    for name in watched:
        if name.startswith("rest_high_"):
            level = vdd
        elif name.startswith("rest_low_"):
            level = 0.0
        else:
            raise BenchDataError(f"{name}: neither rest_low_ nor rest_high_")
        values = columns[name]
        since = settled_since(time, values, fall, deadline, level, band)
        if since is None:
            since = first_entry(time, values, deadline, level, band)
        latest = max(latest, since)
    return deadline - latest


def first_entry(time, values, start, level, band):
    """First time after start at which the signal is within level +- band."""
    previous_time = start
    previous_value = value_at(time, values, start)
    for now, value in zip(time, values):
        if now <= start:
            continue
        if abs(value - level) <= band:
            edge = level + band if previous_value > level else level - band
            share = (edge - previous_value) / (value - previous_value)
            return previous_time + share * (now - previous_time)
        previous_time, previous_value = now, value
    raise BenchDataError(f"a node never returns to rest after {start:.4g} s")


def codes(folder, out=print):
    predicted = read_thresholds(os.path.join(folder, "predicted.txt"))
    seen_rows = _rows(os.path.join(folder, "codes.txt"), ["dt_ps", "code"])
    if not seen_rows:
        raise BenchDataError("codes.txt: no conversion")
    seen = set()
    for row in seen_rows:
        code = int(row["code"])
        if code != row["code"] or not 0 <= code < CODES:
            raise BenchDataError(f"codes.txt: code {row['code']}")
        seen.add(code)

    step, _, inl = linearity(predicted)
    narrowest = min(code_widths(predicted, step))
    worst = max(inl, key=abs)
    missing = sorted(set(range(CODES)) - seen)

    print(f"codes seen {sorted(seen)}  missing {missing}")
    out(f"no_missing = {0 if missing else 1}")
    out(f"narrowest_code_lsb = {narrowest:.4f}")
    out(f"narrow_ok = {1 if narrowest >= NARROW_LSB else 0}")
    out(f"step_ps = {step:.3f}")
    out(f"inl_worst_lsb = {worst:+.4f}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("transfer", "codes"):
        print("usage: tdc_post.py transfer|codes [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("tdc_post.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if argv[1] == "transfer":
            b_enc, read_ns, period_ns = timing_constants()
            transfer(folder, b_enc, read_ns, period_ns)
        else:
            codes(folder)
    except BenchDataError as error:
        print(f"tdc_post.py: {error}", file=sys.stderr)
        return 1
    return 0


def timing_constants():
    """B_enc, the code read time and the conversion period, from drivane.inc."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "drivane.inc")
    found = {}
    if not os.path.isfile(path):
        raise BenchDataError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if len(fields) >= 3 and fields[0] == ".param":
                found[fields[1]] = fields[2]
    try:
        return (parse_ns(found["b_enc"]), parse_ns(found["t_read"]),
                parse_ns(found["t_period"]))
    except KeyError as error:
        raise BenchDataError(f"{path}: no .param {error}") from None


def parse_ns(text):
    if not text.endswith("n"):
        raise BenchDataError(f"{text}: expected a value in ns with the suffix n")
    return float(text[:-1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
