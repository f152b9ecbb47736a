# ---------------------------------------------------------------------------
# area.py    area estimate of the blocks not drawn
# ---------------------------------------------------------------------------
"""Estimate each undrawn block's area from its devices.

Every device gets a footprint of its drawn size plus contact heads and
spacing. The sum is scaled by the ratio that the same estimate gives for
sar_core against its drawn bounding box, so that routing and spacing are
counted as they were in the core.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN_CORE_UM2 = 114916   # sar_core bounding box, signoff/sar_core.toml run

BLOCKS = {
    "bridge":       ["ip/bridge.spice"],
    "gain_network": ["ip/gain_network.spice"],
    "opamp":        ["ip/opamp.spice"],
    "bias":         ["ip/bias.spice"],
    "sar_core":     ["ip/dac.spice", "ip/comparator.spice"],
}

# footprint margins in um: poly resistor heads and spacing, MIM enclosure,
# MOS source and drain contacts
RESISTOR_MARGIN = (1.4, 4.4)
CAPACITOR_MARGIN = (2.0, 2.0)
MOS_MARGIN = 1.0


def value(text, name):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)", text)
    return float(found.group(1)) if found else None


def device_area(line):
    width, length = value(line, "w"), value(line, "l")
    if width is None or length is None:
        return 0.0
    if "res_" in line:
        return (width + RESISTOR_MARGIN[0]) * (length + RESISTOR_MARGIN[1])
    if "cap_mim" in line:
        return (width + CAPACITOR_MARGIN[0]) * (length + CAPACITOR_MARGIN[1])
    if "fet" in line:
        fingers = value(line, "nf") or 1
        return (width / fingers + MOS_MARGIN) * fingers * (length + MOS_MARGIN)
    return 0.0


def devices_area(files):
    total = 0.0
    for name in files:
        for line in (ROOT / name).read_text().splitlines():
            if line[:1].upper() == "X":
                total += device_area(line)
    return total


def main():
    areas = {block: devices_area(files) for block, files in BLOCKS.items()}
    if not all(areas.values()):
        print("area: a block gave no device area", file=sys.stderr)
        return 1
    scale = DRAWN_CORE_UM2 / areas["sar_core"]
    print(f"scale from sar_core: {scale:.2f} (drawn {DRAWN_CORE_UM2} um2, devices "
          f"{areas['sar_core']:.0f} um2)")
    total = DRAWN_CORE_UM2
    for block, area in areas.items():
        if block == "sar_core":
            continue
        estimate = area * scale
        total += estimate
        print(f"{block:<13} devices {area:9.0f} um2   estimate {estimate:9.0f} um2")
    print(f"analog total with drawn sar_core: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
