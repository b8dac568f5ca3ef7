#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_datasheet.py  Datasheet plots and tables from the records
# ------------------------------------------------------------------

import argparse
import csv
import dataclasses
import math
import os
import re
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402
import tdc_post  # noqa: E402

CORNERS         = ("tt", "ss_cold", "ff_hot")
DNL_CORNERS     = ("tt",)
MISMATCH_CORNER = "ss_cold"
SAMPLES         = 20
TRIM_CORNER     = "tt"
TRIM_WINDOW_PS  = (19.0, 21.0)

# The record logs print the step to 0.001 ps and DNL and INL to 0.0001 LSB
STEP_TOLERANCE_PS = 0.001
LSB_TOLERANCE     = 0.0002

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"layout": "all extracted", "schematic": "not all extracted", "configured": "configured"}

#           corner     colour
COLOURS = {"tt":      "#1f5fa8",
           "ss_cold": "#2a9d5c",
           "ff_hot":  "#c0392b"}

FIGURE_INCHES  = (8.0, 5.0)
FIGURE_DPI     = 100
FOOTNOTE_WIDTH = 150      # characters of a footnote line at 7 pt
SCRIPT         = "doc/plot_datasheet.py"


class PlotError(Exception):
    """An input that is missing, garbled or inconsistent."""


# ------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------

@dataclasses.dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def finite(text, place):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: '{text}' is not finite")
    return value


class SignoffValues:
    """The rows of a sign-off run's values.csv, by row name."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise PlotError(f"{path}: missing")
        self.path = path
        self.rows = {}
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != VALUES_HEADER:
            raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(lines[1:], start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path}:{number}: {len(fields)} fields")
            name, where, text, unit, netlist = fields
            if netlist not in NETLIST_WORDS:
                raise PlotError(f"{path}:{number}: netlist '{netlist}'")
            value = finite(text, f"{path}:{number}")
            self.rows.setdefault(name, []).append(Value(where, value, unit, netlist))

    def by_corner(self, name, unit, corners):
        """{corner: (least, greatest, netlist)} of one row, which must have
        a value at every corner named in corners. A mean over samples counts
        under its corner ("ss_cold, mean of 20 samples")."""
        if name not in self.rows:
            raise PlotError(f"{self.path}: no row '{name}'")
        found = {}
        for entry in self.rows[name]:
            if entry.unit != unit:
                raise PlotError(f"{self.path}: row '{name}' is in {entry.unit}, not {unit}")
            corner = entry.where.split(",")[0].strip()
            least, greatest, netlist = found.get(corner, (math.inf, -math.inf, entry.netlist))
            if netlist != entry.netlist:
                raise PlotError(f"{self.path}: row '{name}' at {corner} is on two netlists")
            found[corner] = (min(least, entry.value), max(greatest, entry.value), netlist)
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise PlotError(f"{self.path}: row '{name}' has no value at {', '.join(missing)}")
        return found


# ------------------------------------------------------------------
# Record logs
# ------------------------------------------------------------------

def read_lines(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        return handle.read().splitlines()


def log_figures(path, lines):
    """{name: [values in printed order]} from the 'name = number' lines."""
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if match:
            value = finite(match[2], f"{path}:{number}")
            figures.setdefault(match[1], []).append(value)
    return figures


def printed(path, figures, name, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise PlotError(f"{path}: '{name} = ...' printed {len(values)} times, expected {count}")
    return values


# ------------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    points: list
    step: float
    dnl: list
    inl: list

    @property
    def increment(self):
        return self.points[1][0] - self.points[0][0]

    @property
    def narrowest(self):
        """(code, width in LSB) of the narrowest of codes 1..14."""
        widths = [(1 + value, code) for code, value in enumerate(self.dnl, start=1)]
        width, code = min(widths)
        return code, width


def summarise_sweep(points):
    step, dnl, inl = model_bench.sweep_linearity(points)
    return Sweep(points, step, dnl, inl)


def read_model_record(folder):
    """The sweep of one record folder, checked against the figures that
    the run itself printed from it."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    sweep = summarise_sweep(model_bench.read_sweep_codes(os.path.join(folder, "model_sweep.txt")))

    # A sweep file left over from another run would disagree with its log
    path = os.path.join(folder, "command.log")
    figures = log_figures(path, read_lines(path))
    checks = [
        ("sweep_step_ps", [sweep.step],                     STEP_TOLERANCE_PS),
        ("sweep_dnl_lsb", [min(sweep.dnl), max(sweep.dnl)], LSB_TOLERANCE),
        ("sweep_inl_lsb", [min(sweep.inl), max(sweep.inl)], LSB_TOLERANCE),
    ]
    for name, ours, tolerance in checks:
        theirs = printed(path, figures, name, len(ours))
        for mine, logged in zip(ours, theirs):
            if abs(mine - logged) > tolerance:
                raise PlotError(f"{path}: {name} = {logged}, but the sweep gives {mine:.4f}")
    return sweep


def present(path, remedy):
    if not os.path.exists(path):
        raise PlotError(f"{path}: missing; run {remedy}")
    return path


def transfer_folder(records, corner):
    return os.path.join(records, "transfer", "spec", "model_record", corner)


def mismatch_folder(records, sample):
    return os.path.join(records, "mismatch", "spec", "model_mismatch",
                        f"{MISMATCH_CORNER}_sample_{sample}")


def trim_log(records):
    return os.path.join(records, "trim", "spec", "trim_record", TRIM_CORNER, "command.log")


def mismatch_summary(samples):
    """Samples holding the least and greatest DNL, the largest |DNL| and
    the narrowest code, from {sample: Sweep}."""
    if not samples:
        raise PlotError("no mismatch sample")
    least = min(samples, key=lambda n: min(samples[n].dnl))
    greatest = max(samples, key=lambda n: max(samples[n].dnl))
    worst = max(samples, key=lambda n: max(abs(value) for value in samples[n].dnl))
    narrowest = min(samples, key=lambda n: samples[n].narrowest[1])
    return {"least":     (least, min(samples[least].dnl)),
            "greatest":  (greatest, max(samples[greatest].dnl)),
            "worst":     (worst, max(abs(value) for value in samples[worst].dnl)),
            "narrowest": (narrowest, *samples[narrowest].narrowest)}


# ------------------------------------------------------------------
# Trim record
# ------------------------------------------------------------------

@dataclasses.dataclass
class Trim:
    steps: dict
    held: int


def read_trim(path):
    lines = read_lines(path)
    steps = {}
    for number, line in enumerate(lines, start=1):
        if line.split()[:1] != ["code"]:
            continue
        match = re.fullmatch(r"code\s+(\d+)\s+step\s+(\S+)\s+ps\s*", line)
        if not match:
            raise PlotError(f"{path}:{number}: '{line.strip()}'")
        code = int(match[1])
        if code not in range(tdc_post.CODES) or code in steps:
            raise PlotError(f"{path}:{number}: code {code} out of range or twice")
        steps[code] = finite(match[2], f"{path}:{number}")
    missing = sorted(set(range(tdc_post.CODES)) - set(steps))
    if missing:
        raise PlotError(f"{path}: no step for codes {missing}")

    figures = log_figures(path, [line for line in lines if line.split()[:1] != ["code"]])
    held = printed(path, figures, "trim_code_held")[0]
    if not held.is_integer() or int(held) not in range(tdc_post.CODES):
        raise PlotError(f"{path}: trim_code_held = {held:g}")
    held = int(held)
    step_held = printed(path, figures, "step_held_ps")[0]
    if abs(step_held - steps[held]) > STEP_TOLERANCE_PS:
        raise PlotError(f"{path}: step_held_ps = {step_held}, but code {held} has {steps[held]}")
    return Trim(steps, held)


# ------------------------------------------------------------------
# Summary tables
# ------------------------------------------------------------------

def print_summary(sweeps, values, samples, trim):
    steps = values.by_corner("step", "ps", CORNERS)
    errors = values.by_corner("model", "LSB", CORNERS)
    print("Model sweeps (transfer record), with the transistors' step and model error")
    print(f"{'corner':<9} {'increment':>9} {'step':>7} {'DNL':>8} {'DNL':>8} {'INL':>8} {'INL':>8}"
          f" {'transistor':>10} {'model':>7}")
    print(f"{'':<9} {'ps':>9} {'ps':>7} {'least':>8} {'greatest':>8} {'least':>8} {'greatest':>8}"
          f" {'step ps':>10} {'err LSB':>7}")
    for corner, sweep in sweeps.items():
        print(f"{corner:<9} {sweep.increment:9.2f} {sweep.step:7.3f} {min(sweep.dnl):8.4f} "
              f"{max(sweep.dnl):8.4f} {min(sweep.inl):8.4f} {max(sweep.inl):8.4f} "
              f"{steps[corner][1]:10.3f} {errors[corner][1]:7.4f}")

    if samples:
        print()
        print(f"Mismatch samples at {MISMATCH_CORNER} (mismatch record)")
        print(f"{'sample':<7} {'step':>7} {'DNL':>8} {'DNL':>8} {'narrowest':>10} {'width':>7}")
        print(f"{'':<7} {'ps':>7} {'least':>8} {'greatest':>8} {'code':>10} {'LSB':>7}")
        for sample, sweep in samples.items():
            code, width = sweep.narrowest
            print(f"{sample:<7} {sweep.step:7.3f} {min(sweep.dnl):8.4f} {max(sweep.dnl):8.4f} "
                  f"{code:10d} {width:7.4f}")
        summary = mismatch_summary(samples)
        print()
        print(f"{'over the samples':<24} {'value':>8} {'sample':>7}")
        for key, label in (("least", "least DNL (LSB)"), ("greatest", "greatest DNL (LSB)"),
                           ("worst", "largest |DNL| (LSB)")):
            sample, value = summary[key]
            print(f"{label:<24} {value:8.4f} {sample:7d}")
        sample, code, width = summary["narrowest"]
        print(f"{f'narrowest code {code} (LSB)':<24} {width:8.4f} {sample:7d}")

    print()
    print(f"Trim record at {TRIM_CORNER}")
    print(f"{'code':<5} {'step':>7}")
    print(f"{'':<5} {'ps':>7}")
    for code, step in sorted(trim.steps.items()):
        print(f"{code:<5} {step:7.3f}" + "  held" * (code == trim.held))


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; run python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def new_figure(pyplot, rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=FIGURE_DPI,
                                   sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(pyplot, figure, path, source, run, legend=None):
    top = 1.0
    if legend:
        # Entries are reordered to read across in rows of three, because
        # matplotlib fills a legend column by column
        handles, labels = legend
        rows = math.ceil(len(labels) / 3)
        order = [row * 3 + column for column in range(3) for row in range(rows)
                 if row * 3 + column < len(labels)]
        figure.legend([handles[n] for n in order], [labels[n] for n in order],
                      loc="upper center", ncol=3, fontsize=7, frameon=False)
        top = 0.99 - 0.04 * rows
    footnote = textwrap.wrap(f"{source}.", FOOTNOTE_WIDTH) + textwrap.wrap(
        f"Run: {run}. Made by {SCRIPT}.", FOOTNOTE_WIDTH)
    figure.text(0.01, 0.01, "\n".join(footnote),
                fontsize=7, color="0.35", ha="left", va="bottom", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.01 + 0.025 * len(footnote), 1, top))
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": SCRIPT},
                   pil_kwargs={"optimize": True})
    pyplot.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def plot_transfer(pyplot, sweeps, values, path, run):
    steps = values.by_corner("step", "ps", CORNERS)
    errors = values.by_corner("model", "LSB", CORNERS)
    figure, (axes,) = new_figure(pyplot)
    for corner, sweep in sweeps.items():
        dt = [point[0] for point in sweep.points]
        code = [point[1] for point in sweep.points]
        axes.step(dt, code, where="post", color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}: model step {sweep.step:.2f} ps, transistors {steps[corner][1]:.2f} ps, "
                        f"model error {errors[corner][1]:.2f} LSB")
    axes.set_xlim(min(sweep.points[0][0] for sweep in sweeps.values()),
                  max(sweep.points[-1][0] for sweep in sweeps.values()))
    axes.set_ylim(-0.5, tdc_post.CODES - 0.5)
    axes.set_yticks(range(0, tdc_post.CODES, 3))
    axes.set_xlabel("interval dt (ps)")
    axes.set_ylabel("code")
    axes.set_title("Transfer of the timed model, -1 to 16 LSB")
    axes.grid(True, color="0.9")
    axes.legend(loc="lower right", fontsize=8)
    increment = min(sweep.increment for sweep in sweeps.values())
    finish(pyplot, figure, path, "Timed model, parameters from block runs on the extracted grid, "
           f"swept in {increment:.2g} ps steps (transfer record). "
           "Transistor figures from the sign-off values",
           run)


def plot_linearity(pyplot, sweeps, values, path, run):
    figure, (dnl_axes, inl_axes) = new_figure(pyplot, rows=2)
    panels = ((dnl_axes, "dnl", "DNL (LSB)", range(1, tdc_post.CODES - 1)),
              (inl_axes, "inl", "INL (LSB)", range(1, tdc_post.CODES)))
    for axes, row, label, codes in panels:
        transistors = values.by_corner(row, "LSB", DNL_CORNERS)
        for corner, sweep in sweeps.items():
            axes.plot(list(codes), getattr(sweep, row), marker="o", markersize=3, linewidth=1,
                      color=COLOURS[corner], label=f"{corner}, model sweep")
        for corner in sweeps:
            if corner in transistors:
                least, greatest, netlist = transistors[corner]
                axes.hlines([least, greatest], codes[0], codes[-1], colors=COLOURS[corner],
                            linestyles="dashed", linewidth=0.9,
                            label=f"{corner}, transistors ({NETLIST_WORDS[netlist]}), least and greatest")
        axes.axhline(0, color="0.6", linewidth=0.6)
        axes.set_ylabel(label)
        axes.grid(True, color="0.9")
    inl_axes.set_xlabel("code (DNL) or threshold (INL)")
    inl_axes.set_xticks(range(1, tdc_post.CODES))
    finish(pyplot, figure, path, "DNL of codes 1 to 14 and INL of T1 to T15. Lines: timed model sweeps "
           "(transfer record). Dashed: transistors from the sign-off values", run,
           legend=dnl_axes.get_legend_handles_labels())


def plot_trim(pyplot, trim, path, run):
    figure, (axes,) = new_figure(pyplot)
    codes = sorted(trim.steps)
    low, high = TRIM_WINDOW_PS
    axes.axhspan(low, high, color="#e8f0e0", label=f"{low:g} to {high:g} ps")
    axes.plot(codes, [trim.steps[code] for code in codes], marker="o", markersize=4,
              color=COLOURS[TRIM_CORNER], label=f"step at {TRIM_CORNER}")
    axes.plot([trim.held], [trim.steps[trim.held]], marker="s", markersize=10, fillstyle="none",
              color="black", linestyle="none",
              label=f"held code {trim.held}, {trim.steps[trim.held]:.2f} ps")
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("step (ps)")
    axes.set_title(f"Step against trim code at {TRIM_CORNER}")
    axes.grid(True, color="0.9")
    axes.legend(loc="upper right", fontsize=8)
    finish(pyplot, figure, path, "Trim record, step (T15 - T1)/14 from the tap delays, "
           "lines and bias as schematics, grid extracted", run)


def plot_mismatch(pyplot, samples, path, run):
    figure, (dnl_axes, width_axes) = new_figure(pyplot, rows=2)
    numbers = list(samples)
    least = [min(samples[n].dnl) for n in numbers]
    greatest = [max(samples[n].dnl) for n in numbers]
    dnl_axes.vlines(numbers, least, greatest, color="0.7", linewidth=1)
    dnl_axes.plot(numbers, least, "v", color=COLOURS[MISMATCH_CORNER], label="least DNL")
    dnl_axes.plot(numbers, greatest, "^", color="#7a4fa0", label="greatest DNL")
    dnl_axes.axhline(0, color="0.6", linewidth=0.6)
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.grid(True, color="0.9")

    width_axes.bar(numbers, [samples[n].narrowest[1] for n in numbers], width=0.6,
                   color=COLOURS[MISMATCH_CORNER])
    width_axes.set_ylabel("narrowest code (LSB)")
    width_axes.set_xlabel("mismatch sample")
    width_axes.set_xticks(numbers)
    width_axes.set_ylim(0, 1.1)
    width_axes.grid(True, axis="y", color="0.9")
    finish(pyplot, figure, path, f"DNL and narrowest code of the timed model at {MISMATCH_CORNER}, "
           f"parameters from block runs under {len(numbers)} mismatch samples, grid extracted "
           "(mismatch record)", run,
           legend=dnl_axes.get_legend_handles_labels())


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the records")
    parser.add_argument("values", metavar="VALUES_CSV")
    parser.add_argument("records", metavar="RECORDS_DIR")
    parser.add_argument("out", metavar="OUT_DIR")
    parser.add_argument("--run", default="unnamed run", help="run named in each figure's footnote")
    parser.add_argument("--skip-mismatch", action="store_true")
    options = parser.parse_args(argv)

    try:
        # Inputs, all read before any plot is written
        values = SignoffValues(options.values)
        for row, unit in (("step", "ps"), ("model", "LSB")):
            values.by_corner(row, unit, CORNERS)
        for row in ("dnl", "inl"):
            values.by_corner(row, "LSB", DNL_CORNERS)
        sweeps = {}
        for corner in CORNERS:
            folder = transfer_folder(options.records, corner)
            sweeps[corner] = read_model_record(present(folder, "make record-transfer"))
        trim = read_trim(present(trim_log(options.records), "make record-trim"))
        samples = {}
        if not options.skip_mismatch:
            for n in range(1, SAMPLES + 1):
                folder = mismatch_folder(options.records, n)
                samples[n] = read_model_record(
                    present(folder, "make record-mismatch, or give --skip-mismatch"))

        print_summary(sweeps, values, samples, trim)
        print()

        pyplot = load_pyplot()
        os.makedirs(options.out, exist_ok=True)
        plot_transfer(pyplot, sweeps, values, os.path.join(options.out, "transfer.png"), options.run)
        plot_linearity(pyplot, sweeps, values, os.path.join(options.out, "linearity.png"), options.run)
        plot_trim(pyplot, trim, os.path.join(options.out, "trim_step.png"), options.run)
        if options.skip_mismatch:
            print("mismatch.png: skipped (--skip-mismatch)")
        else:
            plot_mismatch(pyplot, samples, os.path.join(options.out, "mismatch.png"), options.run)
    except (PlotError, model_bench.ModelError, tdc_post.BenchDataError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
