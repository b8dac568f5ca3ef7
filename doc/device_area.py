#!/usr/bin/env python3
# ------------------------------------------------------------------
# device_area.py  Device area of the schematic blocks
# ------------------------------------------------------------------
"""Sum of the device areas of each schematic block, for the datasheet.

A MOSFET counts its gate and its two diffusions (ad and as over W), a
MIM capacitor and a poly resistor their drawn w by l. Spacing, wells and
wiring are left out, so a drawn block will be larger than this figure,
which is an estimate only.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["tdc_bias", "tdc_line_start", "tdc_line_stop", "tdc_arm"]

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PLATE = re.compile(r"sky130_fd_pr__(cap_mim_m3_\d|res_\w+_po\w*)")


class AreaError(Exception):
    """A device line whose sizes can't be read."""


def parameters(line):
    found = {}
    for name, value in re.findall(r"(?i)\b(w|l|ad|as)\s*=\s*([0-9.eE+-]+)", line):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise AreaError(f"'{line.strip()}': {name} = {value}") from None
    return found


def device_area(line):
    """Area in um^2 of one device line, or None for a line that is no device."""
    line = re.sub(r"\s\$\s.*$", "", line)
    if MOSFET.search(line):
        sizes = parameters(line)
        if not {"w", "l", "ad", "as"} <= set(sizes):
            raise AreaError(f"'{line.strip()}' lacks W, L, ad or as")
        return sizes["w"] * sizes["l"] + sizes["ad"] + sizes["as"]
    if PLATE.search(line):
        sizes = parameters(line)
        if not {"w", "l"} <= set(sizes):
            raise AreaError(f"'{line.strip()}' lacks w or l")
        return sizes["w"] * sizes["l"]
    return None


def block_area(path):
    """Device area of every device line in a netlist, and the count."""
    total, count = 0.0, 0
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip()[0] in "*.+":
                continue
            area = device_area(line)
            if area is not None:
                total += area
                count += 1
    if count == 0:
        raise AreaError(f"{path}: no device")
    return total, count


def main():
    try:
        for block in BLOCKS:
            area, count = block_area(os.path.join(ROOT, "spice", f"{block}.spice"))
            print(f"{block:16s} {count:4d} devices {area:10.1f} um2 (estimate)")
    except (AreaError, OSError) as error:
        print(f"device_area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
