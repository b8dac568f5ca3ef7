#!/usr/bin/env python3
# ------------------------------------------------------------------
# jitter_estimate.py  Single-shot jitter estimate from stage noise
# ------------------------------------------------------------------
"""Estimate of the converter's single-shot jitter from .noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate and not a simulated jitter.
The drain current noise of stage 2's switch and starver, biased at the
conversion's VBN with the drain held at VDD/2, is taken as stationary
over the stage's starved window, and the charge that it adds in that
window, over the stack current, is the stage's jitter. Stages are taken
as independent, and frequencies below 1 kHz are left out as a slow drift
of the delay.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import tdc_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LINES = {"start": ("spice/tdc_line_start.spice", "xstart"),
         "stop":  ("spice/tdc_line_stop.spice", "xstop")}
STAGE = 2                   # away from the launch buffer
BIAS_NODE = "vbn"
STOP_DELAY = 150e-12        # STOP after START, as in the prediction run
STEP_PS = 20.0
THRESHOLD = 15
SPECTRUM = "jitter_noise_spectrum.txt"

FIRST_HZ = 1e3
LAST_HZ = 1e12
DECADE_POINTS = 20
WHITE_HZ = 1e9
GRID_POINTS = 2000          # per decade, for the window integral
GAMMA_RANGE = (0.3, 5.0)    # plausible white level over 4kT gm
BOLTZMANN = 1.380649e-23

DEVICE_KEYS = ("w", "l", "ad", "as", "pd", "ps")

FAILURE = re.compile(r"(?im)^.*(\berror\b|\bfatal\b|failed|aborted|timestep too small|"
                     r"no such (?:vector|command|plot)|unable to open|undefined parameter).*$")


class JitterError(Exception):
    """A simulation, measure or result file that gave no usable value."""


class Device:
    """One MOSFET line of a schematic: drain, gate, source, bulk, model and sizes."""

    def __init__(self, name, nodes, model, sizes):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.sizes = sizes

    def line(self, drain, gate, source, bulk):
        sizes = " ".join(f"{key}={self.sizes[key]}" for key in DEVICE_KEYS)
        return f"{self.name} {drain} {gate} {source} {bulk} {self.model} {sizes}"

    def same_device(self, other):
        return self.model.lower() == other.model.lower() and all(
            float(self.sizes[key]) == float(other.sizes[key]) for key in DEVICE_KEYS)


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

def read_device(path, name):
    """The one line of device name in a SPICE file, with its continuation lines."""
    if not os.path.isfile(path):
        raise JitterError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    found = [line.split("$")[0].split() for line in text.split("\n")
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise JitterError(f"{path}: {len(found)} lines for device {name}")
    fields = found[0]
    if len(fields) < 6:
        raise JitterError(f"{path}: device {name} has {len(fields)} fields")
    sizes = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise JitterError(f"{path}: device {name} has field '{field}'")
        sizes[key.lower()] = value
    missing = [key for key in DEVICE_KEYS if key not in sizes]
    if missing:
        raise JitterError(f"{path}: device {name} lacks {', '.join(missing)}")
    for key in DEVICE_KEYS:
        try:
            size = float(sizes[key])
        except ValueError:
            raise JitterError(f"{path}: device {name} has {key}={sizes[key]}") from None
        if not (math.isfinite(size) and size > 0):
            raise JitterError(f"{path}: device {name} has {key}={sizes[key]}")
    return Device(fields[0], fields[1:5], fields[5], sizes)


def stage_devices(path, stage=STAGE):
    """Switch and starver of one stage, checked to be in series."""
    switch = read_device(path, f"XN{stage}")
    starver = read_device(path, f"XB{stage}")
    if switch.source.lower() != starver.drain.lower():
        raise JitterError(f"{path}: {switch.name} and {starver.name} are not in series")
    return switch, starver


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def simulate(folder, name, title, body, netlist=True):
    """Runs one deck in the run folder; returns its log."""
    header = f".include {os.environ['SIGNOFF_HEADER']}\n"
    if netlist:
        header += f".include {os.environ['SIGNOFF_NETLIST']}\n"
        body = model_bench.flat_grid(body, os.environ["SIGNOFF_NETLIST"])
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n{header}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise JitterError(f"ngspice exited {result.returncode} on {name}; see {deck[:-3]}.log")
    failed = FAILURE.search(log)
    if failed:
        raise JitterError(f"{name}: {failed[0].strip()}")
    return log


def measured(log, names, deck):
    """Each named value, printed exactly once, finite and positive."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise JitterError(f"{deck}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise JitterError(f"{deck}: {name} = {found[0]}") from None
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{deck}: {name} = {found[0]} is not a positive number")
        values[name] = value
    return values


def window_deck(switches):
    """One conversion, with STOP 150 ps after START, and each line's window."""
    body = model_bench.conversion_deck()
    body += f"""
.control
set noaskquit
setplot const
let half = supply/2
let t_start = t_clk0 + start_early
let t_end = t_start + 1n
let pts = vector(8)
let pts[0] = 0
let pts[1] = 0
let pts[2] = t_start
let pts[3] = 0
let pts[4] = t_start + t_edge
let pts[5] = supply
let pts[6] = t_end + 1n
let pts[7] = supply
alter @VSTART[pwl] = pts
let pts[2] = t_start + {STOP_DELAY}
let pts[4] = t_start + {STOP_DELAY} + t_edge
alter @VSTOP[pwl] = pts
"""
    probes = [BIAS_NODE]
    for line, (_, instance) in LINES.items():
        probes += [f"{instance}.{switches[line].gate}", f"{instance}.{switches[line].drain}"]
    body += f"save {' '.join(probes)}\ntran 5p $&t_end\n"
    body += f"meas tran bias_volts find v({BIAS_NODE}) at=$&t_start\n"
    for line, (_, instance) in LINES.items():
        switch = switches[line]
        body += (f"meas tran window_{line} trig v({instance}.{switch.gate}) val=$&half rise=1 "
                 f"targ v({instance}.{switch.drain}) val=$&half fall=1\n")
    return body + ".endc\n"


def fixture_deck(switch, starver, bias):
    """Stack noise at the measured bias, drain held at VDD/2."""
    inner = f"@m.{starver.name}.m{starver.model}[gm]".lower()
    return f"""
* Testbench around copies of the stage's switch and starver, read from
* the schematic. The sources only bias the stack and sense its current,
* and the H element is noiseless, so all the noise is the two devices'.
VDD    vdd    0      {{vdd}}
VBN    vbn    0      DC {bias:.6g} AC 1
VHALF  half   0      {{vdd/2}}
VSENSE half   drain  0
HSENSE sense  0      VSENSE 1

{switch.line("drain", "vdd", "stack", "0")}
{starver.line("stack", "vbn", "0", "0")}

* KLU is left off because it breaks .noise
.control
set noaskquit
op
let stack_current = i(vsense)
let starver_gm = {inner}
print stack_current
print starver_gm
noise v(sense) VBN dec {DECADE_POINTS} {FIRST_HZ:g} {LAST_HZ:g}
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {SPECTRUM} onoise_spectrum
.endc
"""


# ------------------------------------------------------------------
# Spectrum and window
# ------------------------------------------------------------------

def read_spectrum(path):
    """[(f, S)] with S in A^2/Hz from wrdata of onoise_spectrum (A/sqrt(Hz) at 1 V/A)."""
    if not os.path.isfile(path):
        raise JitterError(f"{path}: missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", "onoise_spectrum"]:
        raise JitterError(f"{path}: no 'frequency onoise_spectrum' header")
    spectrum = []
    for number, fields in enumerate(rows[1:], start=2):
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise JitterError(f"{path}:{number}: '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) and value > 0 for value in (frequency, density)):
            raise JitterError(f"{path}:{number}: '{' '.join(fields)}' is not positive")
        if spectrum and frequency <= spectrum[-1][0]:
            raise JitterError(f"{path}:{number}: frequency does not rise")
        spectrum.append((frequency, density ** 2))
    if len(spectrum) < 2:
        raise JitterError(f"{path}: fewer than two frequencies")
    return spectrum


def density_at(spectrum, frequency):
    """S at a frequency inside the spectrum, straight between points on log axes."""
    if not spectrum[0][0] <= frequency <= spectrum[-1][0]:
        raise JitterError(f"{frequency:g} Hz lies outside the spectrum")
    for (f_low, s_low), (f_high, s_high) in zip(spectrum, spectrum[1:]):
        if frequency <= f_high:
            share = math.log(frequency / f_low) / math.log(f_high / f_low)
            return s_low * (s_high / s_low) ** share
    return spectrum[-1][1]


def window_charge(spectrum, window):
    """Charge variance in C^2 that the current noise adds over a window.

    The integral of S(f) (t_w sinc(pi f t_w))^2 over the spectrum, on a
    fine log grid, since the weight's nulls are far closer than the
    spectrum's points at high frequency. Above the last point S is held
    and sin^2 averages to 1/2, which adds S / (2 pi^2 f_last).
    """
    if not (math.isfinite(window) and window > 0):
        raise JitterError(f"window {window} s is not positive")
    first, last = spectrum[0][0], spectrum[-1][0]
    count = max(2, int(GRID_POINTS * math.log10(last / first)) + 1)
    total = 0.0
    previous = None
    index = 0
    for n in range(count):
        frequency = first * (last / first) ** (n / (count - 1))
        while index < len(spectrum) - 2 and frequency > spectrum[index + 1][0]:
            index += 1
        (f_low, s_low), (f_high, s_high) = spectrum[index], spectrum[index + 1]
        share = math.log(frequency / f_low) / math.log(f_high / f_low)
        phase = math.pi * frequency * window
        weight = window ** 2 * (math.sin(phase) / phase) ** 2
        point = (frequency, s_low * (s_high / s_low) ** share * weight)
        if previous:
            total += (point[0] - previous[0]) * (point[1] + previous[1]) / 2
        previous = point
    return total + spectrum[-1][1] / (2 * math.pi ** 2 * last)


def threshold_sigma(sigma_start, sigma_stop, i, j):
    """Jitter of T(i, j), which passes i+1 start and j+1 stop stages."""
    return math.sqrt((i + 1) * sigma_start ** 2 + (j + 1) * sigma_stop ** 2)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def estimate(folder):
    devices = {line: stage_devices(os.path.join(ROOT, path)) for line, (path, _) in LINES.items()}
    switch, starver = devices["start"]
    for device, other in zip(devices["start"], devices["stop"]):
        if not device.same_device(other):
            raise JitterError(f"{device.name} differs between the lines, so one fixture can't serve both")

    log = simulate(folder, "jitter_windows", "Drivane jitter estimate, stage windows in one conversion",
                   window_deck({line: pair[0] for line, pair in devices.items()}))
    timing = measured(log, ["bias_volts", "window_start", "window_stop"], "jitter_windows")

    log = simulate(folder, "jitter_noise", "Drivane jitter estimate, stage stack noise",
                   fixture_deck(switch, starver, timing["bias_volts"]), netlist=False)
    stack = measured(log, ["stack_current", "starver_gm"], "jitter_noise")
    spectrum = read_spectrum(os.path.join(folder, SPECTRUM))

    white = density_at(spectrum, WHITE_HZ)
    temperature = re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)
    if not temperature:
        raise JitterError("jitter_noise: no analysis temperature in the log")
    kelvin = float(temperature[-1]) + 273.15
    gamma = white / (4 * BOLTZMANN * kelvin * stack["starver_gm"])
    if not GAMMA_RANGE[0] <= gamma <= GAMMA_RANGE[1]:
        raise JitterError(f"white noise {white:.3g} A^2/Hz is {gamma:.3g} times 4kT gm, not plausible")

    sigma = {line: math.sqrt(window_charge(spectrum, timing[f"window_{line}"])) / stack["stack_current"]
             for line in LINES}
    i, j = tdc_post.POSITION[THRESHOLD]
    sigma_threshold = threshold_sigma(sigma["start"], sigma["stop"], i, j)
    worst = max(threshold_sigma(sigma["start"], sigma["stop"], *tdc_post.POSITION[k])
                for k in range(1, tdc_post.CODES))

    figures = [
        ("window_start_ps",           timing["window_start"] * 1e12, 3),
        ("window_stop_ps",            timing["window_stop"] * 1e12, 3),
        ("stack_current_ua",          stack["stack_current"] * 1e6, 4),
        ("noise_density_white_a2hz",  white, None),
        ("white_gamma",               gamma, 4),
        ("sigma_stage_start_fs",      sigma["start"] * 1e15, 3),
        ("sigma_stage_stop_fs",       sigma["stop"] * 1e15, 3),
        ("sigma_t15_fs",              sigma_threshold * 1e15, 3),
        ("sigma_t15_lsb",             sigma_threshold * 1e12 / STEP_PS, 6),
        ("sigma_worst_fs",            worst * 1e15, 3),
    ]
    for name, value, _ in figures:
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{name} = {value} is not a positive number")
    return figures


def main(argv):
    if argv:
        print(f"jitter_estimate.py: unknown arguments {argv}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("jitter_estimate.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2
    try:
        figures = estimate(folder)
    except (JitterError, model_bench.ModelError, OSError) as error:
        print(f"jitter_estimate.py: {error}", file=sys.stderr)
        return 1
    print("Jitter estimate from .noise of one stage's stack, not a periodic noise analysis")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}" if digits is not None else f"{name} = {value:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
