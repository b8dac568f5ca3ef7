# ------------------------------------------------------------------
# test_jitter_estimate.py  Known answers for the jitter estimate
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import jitter_estimate  # noqa: E402
import tdc_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STAGE = os.path.join(CASES, "jitter_stage.spice")
WHITE = os.path.join(CASES, "jitter_white_spectrum.txt")
GARBLED = os.path.join(CASES, "jitter_garbled_spectrum.txt")

WHITE_LEVEL = 1e-22     # A^2/Hz, from 1e-11 A/sqrt(Hz) in the white case


def power_law(level, exponent, first=1e3, last=1e12, per_decade=20):
    """[(f, S)] with S = level (f / first)^exponent."""
    count = int(per_decade * math.log10(last / first)) + 1
    frequencies = [first * (last / first) ** (n / (count - 1)) for n in range(count)]
    return [(f, level * (f / first) ** exponent) for f in frequencies]


# ------------------------------------------------------------------
# Window integral
# ------------------------------------------------------------------

@pytest.mark.parametrize("window", [20e-12, 41e-12, 80e-12])
def test_white_noise_gives_half_the_window(window):
    spectrum = jitter_estimate.read_spectrum(WHITE)
    charge = jitter_estimate.window_charge(spectrum, window)
    assert charge == pytest.approx(WHITE_LEVEL * window / 2, rel=2e-3)


def test_white_answer_does_not_depend_on_the_spectrum_points():
    window = 41e-12
    coarse = jitter_estimate.window_charge(jitter_estimate.read_spectrum(WHITE), window)
    fine = jitter_estimate.window_charge(power_law(WHITE_LEVEL, 0), window)
    assert fine == pytest.approx(coarse, rel=1e-4)


def test_flicker_gives_less_than_its_low_frequency_white_level():
    window = 41e-12
    flicker = jitter_estimate.window_charge(power_law(WHITE_LEVEL, -1), window)
    assert flicker < 0.01 * WHITE_LEVEL * window / 2
    assert flicker > 1e-9 * WHITE_LEVEL * window / 2


def test_flicker_on_white_adds_a_little():
    window = 41e-12
    white = power_law(WHITE_LEVEL, 0)
    both = [(f, s + s_flicker) for (f, s), (_, s_flicker)
            in zip(white, power_law(100 * WHITE_LEVEL, -1))]
    ratio = jitter_estimate.window_charge(both, window) / jitter_estimate.window_charge(white, window)
    assert 1 < ratio < 1.01


def test_window_must_be_positive():
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.window_charge(power_law(WHITE_LEVEL, 0), 0.0)


def test_density_between_points():
    spectrum = [(1e8, 4e-24), (1e10, 1e-24)]
    assert jitter_estimate.density_at(spectrum, 1e9) == pytest.approx(2e-24)
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.density_at(spectrum, 1e11)


# ------------------------------------------------------------------
# Spectrum file
# ------------------------------------------------------------------

def test_spectrum_is_squared():
    spectrum = jitter_estimate.read_spectrum(WHITE)
    assert len(spectrum) == 10
    assert spectrum[0] == (pytest.approx(1e3), pytest.approx(WHITE_LEVEL))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.read_spectrum(str(tmp_path / "none.txt"))


def test_garbled_spectrum_fails():
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.read_spectrum(GARBLED)


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n",
    "frequency onoise_spectrum\n1e3 1e-11\n",
    "frequency inoise_spectrum\n1e3 1e-11\n1e4 1e-11\n",
    "frequency onoise_spectrum\n1e3 1e-11\n1e4 nan\n",
    "frequency onoise_spectrum\n1e3 1e-11\n1e4 0\n",
    "frequency onoise_spectrum\n1e3 1e-11\n1e4 1e-11 1e-11\n",
    "frequency onoise_spectrum\n1e4 1e-11\n1e3 1e-11\n",
])
def test_short_or_odd_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.read_spectrum(str(path))


# ------------------------------------------------------------------
# Schematic lines
# ------------------------------------------------------------------

def test_device_line_is_read():
    switch = jitter_estimate.read_device(STAGE, "XN2")
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("n2", "a2", "x2", "VSS")
    assert switch.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert switch.sizes == {"w": "1.5", "l": "0.15", "ad": "0.435", "as": "0.435",
                            "pd": "3.58", "ps": "3.58"}


def test_continued_line_is_read():
    starver = jitter_estimate.read_device(STAGE, "XB2")
    assert starver.sizes["w"] == "6.6"
    assert starver.sizes["ps"] == "13.78"
    assert starver.line("stack", "vbn", "0", "0") == (
        "XB2 stack vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78")


def test_stage_devices_are_in_series():
    switch, starver = jitter_estimate.stage_devices(STAGE, 2)
    assert (switch.name, starver.name) == ("XN2", "XB2")
    assert switch.same_device(jitter_estimate.read_device(STAGE, "XN2"))
    assert not switch.same_device(jitter_estimate.read_device(STAGE, "XN12"))


@pytest.mark.parametrize("path, name", [
    (STAGE, "XN7"),
    (STAGE, "XN3"),
    (os.path.join(CASES, "none.spice"), "XN2"),
])
def test_missing_device_or_size_fails(path, name):
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.read_device(path, name)


def test_devices_not_in_series_fail():
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.stage_devices(STAGE, 12)


def test_fixture_takes_the_schematic_sizes():
    switch, starver = jitter_estimate.stage_devices(STAGE, 2)
    deck = jitter_estimate.fixture_deck(switch, starver, 1.238222)
    assert "XN2 drain vdd stack 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435" in deck
    assert "XB2 stack vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 ad=1.914" in deck
    assert "DC 1.23822 AC 1" in deck
    assert "@m.xb2.msky130_fd_pr__nfet_01v8[gm]" in deck
    assert ".option klu" not in deck.lower()


# ------------------------------------------------------------------
# Measures and stacking
# ------------------------------------------------------------------

def test_measures_are_read():
    log = "window_start        =  4.126066e-11 targ=  6.5e-10 trig=  6.1e-10\nbias_volts = 1.24\n"
    values = jitter_estimate.measured(log, ["window_start", "bias_volts"], "test")
    assert values == {"window_start": pytest.approx(4.126066e-11), "bias_volts": pytest.approx(1.24)}


@pytest.mark.parametrize("log", [
    "",
    "window_start = 4e-11\nwindow_start = 5e-11\n",
    "window_start = 0.000000e+00\n",
    "window_start = -4e-11\n",
    "window_start = nan\n",
    "window_start = failed\n",
])
def test_missing_repeated_or_zero_measure_fails(log):
    with pytest.raises(jitter_estimate.JitterError):
        jitter_estimate.measured(log, ["window_start"], "test")


def test_t15_stacks_six_start_and_three_stop_stages():
    assert tdc_post.POSITION[jitter_estimate.THRESHOLD] == (5, 2)
    i, j = tdc_post.POSITION[15]
    assert jitter_estimate.threshold_sigma(3.0, 1.0, i, j) == pytest.approx(math.sqrt(57))
    assert jitter_estimate.threshold_sigma(1.0, 2.0, i, j) == pytest.approx(math.sqrt(18))


def test_bench_without_signoff_environment_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert jitter_estimate.main([]) == 2
