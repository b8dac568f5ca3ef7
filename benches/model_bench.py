#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py  Timed model from block runs, against transistors
# ------------------------------------------------------------------
"""Parameters of the timed model from two block runs at this corner.

The tap run gives every tap's delay from its pin and the ARM delays, the
arbiter run gives each position's offset and decision time. The model
then runs in Icarus. With --bisect, each model threshold brackets a
fresh bisection on the transistors, to 2 ps. With --sweep STEP, the
model's transfer is swept through tdc_ctrl in steps of STEP ps. With
--ideal-arbiters the arbiter run is left out, and every arbiter has no
offset and decides at once, so that the model's thresholds come from the
tap run alone.
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

STARTS = 6
STOPS = 4
FAR_SKEW_PS = 20.0       # the model's decision time is flat beyond this
NEAR_SKEW_PS = 2.0       # skew from the offset used for the slope
BRACKET_PS = 2.0         # width of the transistor bracket
FIRST_SKEWS_PS = (-20, -2, -1, 0, 1, 20)
WIDER_SKEWS_PS = (-6, -4, -3, 2, 3, 4, 6)

HEADER_LINES = """.include {header}
.include {netlist}
"""


class ModelError(Exception):
    """A block run, model run or bisection that gave no usable result."""


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def resolved(path):
    """A project file with $ROOT written out, as sign-off does for decks."""
    with open(path) as handle:
        return re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, handle.read())


def flat_grid(body, netlist):
    """Inner grid nodes named as the extraction names them.

    An extracted tdc_grid is flat, so xgrid.xa00.qs becomes xgrid.xa00_qs,
    as sign-off renames them in a plain deck.
    """
    with open(netlist) as handle:
        text = handle.read()
    grid = re.search(r"(?ims)^\.subckt\s+tdc_grid\b.*?^\.ends", text)
    if not grid:
        raise ModelError(f"{netlist}: no tdc_grid")
    if re.search(r"(?im)^x\S*\s.*\stdc_arbiter\s*$", grid[0]):
        return body
    return re.sub(r"(?i)\b(xgrid\.xa\d\d)\.", r"\1_", body)


def simulate(folder, name, body):
    """Runs one deck in the run folder; returns its log."""
    body = flat_grid(body, os.environ["SIGNOFF_NETLIST"])
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"Drivane model bench, {name}\n")
        handle.write(HEADER_LINES.format(header=os.environ["SIGNOFF_HEADER"],
                                         netlist=os.environ["SIGNOFF_NETLIST"]))
        handle.write(body)
        handle.write("\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {name}; see {deck[:-3]}.log")
    failed = log_faults(log)
    if failed:
        raise ModelError(f"{name}: {failed[0]}")
    return log


def log_faults(log):
    """Lines of an ngspice log that void its results: an error, a failed
    measure, or an initial condition on a node that does not exist."""
    pattern = r"(?im)^\s*(?:error|.*\bmeas\w*\b.*failed|warning\s*:\s*ic on non-existent).*$"
    return [line.strip() for line in re.findall(pattern, log)]


def conversion_deck():
    return resolved(os.path.join(ROOT, "benches", "tdc_bench.inc")) + "\n"


def tap_run(folder):
    body = conversion_deck() + resolved(os.path.join(ROOT, "benches", "model_taps.inc"))
    simulate(folder, "taps", body)
    return read_tap_file(os.path.join(folder, "taps.par"))


def arbiter_run(folder):
    """Sweep of every position; a wider pass runs only for a position
    that does not flip within the first pass's inner skews."""
    sweep = sweep_pass(folder, "arbiters", FIRST_SKEWS_PS)
    inner = (min(FIRST_SKEWS_PS[1:-1]), max(FIRST_SKEWS_PS[1:-1]))
    if all(inner_flip(points, *inner) for points in sweep.values()):
        return sweep
    wider = sweep_pass(folder, "arbiters_wider", WIDER_SKEWS_PS)
    return {key: sorted(points + wider[key]) for key, points in sweep.items()}


def sweep_pass(folder, name, skews):
    targets = " ".join(f"{skew}e-12" for skew in skews)
    body = (resolved(os.path.join(ROOT, "benches", "tdc_grid_fixture.inc"))
            + f".control\nset targets = ( {targets} )\n.endc\n"
            + resolved(os.path.join(ROOT, "benches", "model_arbiters.inc"))
            .replace("arbiters.txt", f"{name}.txt"))
    simulate(folder, name, body)
    return read_sweep(os.path.join(folder, f"{name}.txt"), len(skews))


def inner_flip(points, low, high):
    """Whether Q flips from the stop to the start side between two
    skews near low and high (the measured skews differ from the targets
    by a fraction of a ps)."""
    inside = [decided for skew, decided, _ in points if low - 0.9 <= skew <= high + 0.9]
    return bool(inside) and inside[0] == 0 and inside[-1] == 1


# ------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------

def read_tap_file(path):
    """Tap and ARM delays in ps, as {name: value} and {name: {index: value}}."""
    expected = {"tap_start": STARTS, "reset_start": STARTS,
                "tap_stop": STOPS, "reset_stop": STOPS}
    single = {}
    indexed = {name: {} for name in expected}
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            name = fields[0]
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ModelError(f"{path}:{number}: '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{path}:{number}: not finite")
            if name in ("arm_rise", "arm_fall") and len(values) == 1 and name not in single:
                single[name] = values[0]
            elif name in expected and len(values) == 2 and int(values[0]) not in indexed[name]:
                indexed[name][int(values[0])] = values[1]
            else:
                raise ModelError(f"{path}:{number}: unexpected '{line.strip()}'")
    for name, count in expected.items():
        if sorted(indexed[name]) != list(range(count)):
            raise ModelError(f"{path}: {name} has indices {sorted(indexed[name])}")
    for name in ("arm_rise", "arm_fall"):
        if name not in single:
            raise ModelError(f"{path}: no {name}")
    for name in ("tap_start", "tap_stop"):
        if not all(value > 0 for value in indexed[name].values()):
            raise ModelError(f"{path}: a {name} delay is not positive")
    return single, indexed


def read_sweep(path, runs):
    """{(i, j): [(skew_ps, decided, settle_ps), ...]} sorted by skew."""
    table = {}
    for row in tdc_post._rows(path, ["skew_ps", "i", "j", "q", "settle_ps"]):
        key = (int(row["i"]), int(row["j"]))
        if key[0] not in range(STARTS) or key[1] not in range(STOPS) or row["q"] not in (0, 1):
            raise ModelError(f"{path}: row {row}")
        table.setdefault(key, []).append((row["skew_ps"], int(row["q"]), row["settle_ps"]))
    if sorted(table) != [(i, j) for i in range(STARTS) for j in range(STOPS)]:
        raise ModelError(f"{path}: not every position was swept")
    counts = {len(points) for points in table.values()}
    if counts != {runs}:
        raise ModelError(f"{path}: positions have {sorted(counts)} runs, not {runs}")
    return {key: sorted(points) for key, points in table.items()}


def arbiter_parameters(points):
    """Offset, decision time and slope of one position from its sweep.

    The offset is the middle of the two skews between which Q flips from
    the stop side (0) to the start side (1). decide and tau follow from
    two start decisions, the farthest one and the one nearest NEAR_SKEW_PS
    past the offset, through the model's law
        settle = decide + tau max(0, ln(FAR_SKEW_PS / distance)).
    """
    skews = [skew for skew, _, _ in points]
    decisions = [decided for _, decided, _ in points]
    flips = [n for n in range(1, len(points)) if decisions[n] != decisions[n - 1]]
    if len(flips) != 1 or decisions[0] != 0 or decisions[-1] != 1:
        raise ModelError(f"decisions {decisions} at skews {skews} do not flip once from stop to start")
    flip = flips[0]
    offset = (skews[flip - 1] + skews[flip]) / 2

    def log_distance(skew):
        return max(0.0, math.log(FAR_SKEW_PS / (skew - offset)))

    far = [(skew, settle) for skew, decided, settle in points
           if decided and skew - offset >= FAR_SKEW_PS / 2]
    near = [(abs(skew - offset - NEAR_SKEW_PS), skew, settle)
            for skew, decided, settle in points[flip:]
            if decided and 0 < skew - offset < FAR_SKEW_PS / 2]
    if not far or not near:
        raise ModelError(f"no start decision both near and far past the offset {offset:.2f} ps")
    far_skew, far_settle = far[-1]
    _, near_skew, near_settle = min(near)
    if not 0 < far_settle <= near_settle:
        raise ModelError(f"settling {far_settle} ps far and {near_settle} ps near the offset")
    tau = (near_settle - far_settle) / (log_distance(near_skew) - log_distance(far_skew))
    decide = far_settle - tau * log_distance(far_skew)
    return offset, decide, tau


def write_parameters(path, trim_code, single, indexed, arbiters):
    lines = ["# tdc_core_model parameters from this run's block simulations (ps)",
             f"trim_code {trim_code}",
             f"arm_rise {single['arm_rise']:.4f}",
             f"arm_fall {single['arm_fall']:.4f}"]
    for name in ("tap_start", "reset_start", "tap_stop", "reset_stop"):
        lines += [f"{name} {index} {value:.4f}" for index, value in sorted(indexed[name].items())]
    for column, name in enumerate(("offset", "decide", "tau")):
        lines += [f"{name} {STOPS * i + j} {arbiters[(i, j)][column]:.4f}"
                  for i in range(STARTS) for j in range(STOPS)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def held_code():
    path = os.path.join(ROOT, "benches", "drivane.inc")
    with open(path) as handle:
        match = re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d+)\s*$", handle.read())
    if not match:
        raise ModelError(f"{path}: no '.param trim_code = N'")
    return int(match[1])


# ------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------

def run_model(folder, parameters, mode, output, extra=()):
    binary = os.path.join(folder, "model.vvp")
    if not os.path.isfile(binary):
        sources = [os.path.join(ROOT, path) for path in
                   ("model/tdc_core_model.sv", "rtl/tdc_ctrl.sv", "tb/tdc_model_tb.sv")]
        compiled = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"),
                                   "-o", binary, *sources], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", binary, f"+parameters={parameters}",
                             f"+mode={mode}", f"+out={output}", *extra],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{mode}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model: done" not in result.stdout:
        raise ModelError(f"the model's {mode} run failed: {(result.stdout + result.stderr).strip()[-300:]}")


# ------------------------------------------------------------------
# Transistor bisection
# ------------------------------------------------------------------

def bisection_deck(thresholds, tap_start, tap_stop):
    """The conversion deck with the model's thresholds and the tap run's
    tap delays as vectors, in seconds."""
    centres = " ".join(f"{thresholds[k] * 1e-12:.6e}" for k in range(tdc_post.CODES))
    starts = " ".join(f"{tap_start[i] * 1e-12:.6e}" for i in range(STARTS))
    stops = " ".join(f"{tap_stop[j] * 1e-12:.6e}" for j in range(STOPS))
    body = conversion_deck()
    body += (".control\nsetplot const\n"
             f"compose centre values {centres}\n"
             f"compose tap_start values {starts}\n"
             f"compose tap_stop values {stops}\n.endc\n")
    return body + resolved(os.path.join(ROOT, "benches", "model_bisect.inc"))


def read_brackets(path):
    """{k: (low_ps, high_ps)} for k = 1..15 from the bisection's table."""
    table = {}
    for row in tdc_post._rows(path, ["k", "low_ps", "high_ps"]):
        k = int(row["k"])
        if k not in range(1, tdc_post.CODES) or k in table:
            raise ModelError(f"{path}: k = {k}")
        if not 0 < row["high_ps"] - row["low_ps"] <= BRACKET_PS + 0.01:
            raise ModelError(f"{path}: k = {k} bracket {row['low_ps']} to {row['high_ps']} ps")
        table[k] = (row["low_ps"], row["high_ps"])
    if sorted(table) != list(range(1, tdc_post.CODES)):
        raise ModelError(f"{path}: brackets for k = {sorted(table)}")
    return table


def model_errors(model, brackets):
    """Each threshold's model minus transistor difference, in LSB of the
    transistors' step, the largest difference that the brackets allow,
    and that step in ps.

    A transistor threshold is known only to lie in its bracket, so the
    largest difference adds half the bracket to the distance from its
    middle, and never understates the error.
    """
    transistor = {k: (low + high) / 2 for k, (low, high) in brackets.items()}
    step = (transistor[15] - transistor[1]) / (tdc_post.THRESHOLDS - 1)
    if not step > 0:
        raise ModelError(f"transistor step {step} ps is not positive")
    differences = {k: (model[k] - transistor[k]) / step for k in transistor}
    worst = max(abs(model[k] - transistor[k]) + (high - low) / 2
                for k, (low, high) in brackets.items()) / step
    return differences, worst, step


# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------

def read_sweep_codes(path):
    rows = tdc_post._rows(path, ["dt_ps", "code", "neg"])
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two points")
    return [(row["dt_ps"], int(row["code"])) for row in rows]


def sweep_linearity(points):
    """Step, DNL and INL in LSB from a fine sweep's code edges.

    Each threshold sits halfway between the last point below a code and
    the first at or above it. A code that never appears, or a code that
    falls back, is an error.
    """
    edges = {}
    for (dt_low, code_low), (dt_high, code_high) in zip(points, points[1:]):
        if code_high < code_low:
            raise ModelError(f"code falls from {code_low} to {code_high} at {dt_high} ps")
        for k in range(code_low + 1, code_high + 1):
            edges[k] = (dt_low + dt_high) / 2
    missing = [k for k in range(1, tdc_post.CODES) if k not in edges]
    if missing:
        raise ModelError(f"the sweep never reaches codes {missing}")
    return tdc_post.linearity(edges)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def print_linearity(prefix, step, dnl, inl):
    print(f"{prefix}step_ps = {step:.3f}")
    print(f"{prefix}dnl_lsb = {min(dnl):.4f}")
    print(f"{prefix}dnl_lsb = {max(dnl):.4f}")
    print(f"{prefix}inl_lsb = {min(inl):.4f}")
    print(f"{prefix}inl_lsb = {max(inl):.4f}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bisect", action="store_true")
    parser.add_argument("--sweep", type=float, metavar="STEP_PS")
    parser.add_argument("--ideal-arbiters", action="store_true")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model_bench.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2
    try:
        single, indexed = tap_run(folder)
        if options.ideal_arbiters:
            arbiters = {(i, j): (0.0, 0.0, 0.0) for i in range(STARTS) for j in range(STOPS)}
        else:
            sweep = arbiter_run(folder)
            arbiters = {key: arbiter_parameters(points) for key, points in sweep.items()}
        parameters = os.path.join(folder, "model.par")
        write_parameters(parameters, held_code(), single, indexed, arbiters)

        run_model(folder, parameters, "thresholds", "model_thresholds.txt")
        model = tdc_post.read_thresholds(os.path.join(folder, "model_thresholds.txt"))

        t1 = (indexed["tap_start"][STARTS - 1] - indexed["tap_start"][0]) / (STARTS - 1)
        t2 = (indexed["tap_stop"][STOPS - 1] - indexed["tap_stop"][0]) / (STOPS - 1)
        offsets = [values[0] for values in arbiters.values()]
        print(f"t1_ps = {t1:.3f}")
        print(f"t2_ps = {t2:.3f}")
        print(f"arm_rise_ps = {single['arm_rise']:.2f}")
        if not options.ideal_arbiters:
            print(f"offset_ps = {min(offsets):.3f}")
            print(f"offset_ps = {max(offsets):.3f}")
            print(f"decide_ps = {max(values[1] for values in arbiters.values()):.2f}")
        for k, value in sorted(model.items()):
            print(f"model_threshold_{k:02d}_ps = {value:.3f}")
        print_linearity("", *tdc_post.linearity(model))

        if options.sweep:
            step = (model[15] - model[1]) / (tdc_post.THRESHOLDS - 1)
            output = os.path.join(folder, "model_sweep.txt")
            run_model(folder, parameters, "sweep", output,
                      (f"+from={-step:.4f}", f"+to={16 * step:.4f}", f"+step={options.sweep:.4f}"))
            print_linearity("sweep_", *sweep_linearity(read_sweep_codes(output)))

        if options.bisect:
            simulate(folder, "bisect", bisection_deck(model, indexed["tap_start"], indexed["tap_stop"]))
            brackets = read_brackets(os.path.join(folder, "brackets.txt"))
            differences, worst, step = model_errors(model, brackets)
            for k, value in sorted(differences.items()):
                print(f"threshold_{k:02d}_error_lsb = {value:.4f}")
            print(f"transistor_step_ps = {step:.3f}")
            print(f"error_lsb = {worst:.4f}")
    except (ModelError, tdc_post.BenchDataError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
