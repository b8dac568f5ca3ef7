# ------------------------------------------------------------------
# test_device_area.py  Known answers for the device area estimate
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import device_area  # noqa: E402

NFET = "XN1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def test_mosfet_counts_gate_and_diffusions():
    assert device_area.device_area(NFET) == pytest.approx(2 * 0.15 + 0.58 + 0.58)
    wider = NFET.replace("W=2 ", "W=4 ").replace("ad=0.58 as=0.58", "ad=1.16 as=1.16")
    assert device_area.device_area(wider) == pytest.approx(2 * device_area.device_area(NFET))


def test_capacitor_resistor_and_comment():
    assert device_area.device_area("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=40 l=40") == pytest.approx(1600)
    assert device_area.device_area("XR1 a b c sky130_fd_pr__res_high_po w=0.35 l=166 $ 8 uA") == pytest.approx(58.1)
    assert device_area.device_area("CWIRE a b 3f") is None


def test_missing_sizes_fail():
    with pytest.raises(device_area.AreaError):
        device_area.device_area("XN1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15")
    with pytest.raises(device_area.AreaError):
        device_area.device_area("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=40")


def test_block_sums_devices_and_an_empty_block_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt b a\n* comment\n" + NFET + "\n" + NFET + "\n.ends\n")
    area, count = device_area.block_area(str(path))
    assert count == 2
    assert area == pytest.approx(2 * 1.46)
    path.write_text(".subckt b a\n.ends\n")
    with pytest.raises(device_area.AreaError):
        device_area.block_area(str(path))
