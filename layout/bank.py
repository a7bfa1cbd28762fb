# ----------------------------------------------------------------------------
# bank.py: drawing of the switched MIM bank
# ----------------------------------------------------------------------------
import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "bank.sp"
GRID = 0.005

# ---- kit layers (layer, datatype) --------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
SALBLOCK = (28, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
MIM      = (36, 0)
PWBLOCK  = (46, 21)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1  = (125, 0)
TOPMETAL = (126, 0)
POLYRES  = (128, 0)
VMIM     = (129, 0)
TEXT     = 25

# ---- switch rows -------------------------------------------------------------
PITCH    = 0.51    # poly pitch of the kit's nmos
LENGTH   = 0.13
STRIP    = 0.30    # diffusion of an end strip
ROW      = 2.76    # row pitch, one poly bar shared by two rows
BAR      = (2.18, 2.58)
STRAP    = (2.20, 2.56)
UPPER    = (1.35, 1.95)
LOWER    = (0.05, 0.65)
# Each strip's Metal1 and contacts cover only the half of the finger under its
# own bus, so that neighbouring strips of the two switch nodes do not face each
# other: over whole fingers their coupling added 120 fF across the bit 3 switch.
# The silicided half finger adds about 1 % to a finger's on-resistance.
REACH    = {"upper": (1.04, 2.00, range(3, 6)), "lower": (0.00, 0.96, range(0, 3)),
            "whole": (0.00, 2.00, range(0, 6))}
SPINE    = 0.80    # pitch of the gate spines on Metal3
MIM_GAP  = 2.00    # Metal5 plates 0.8 apart, over the wide-metal space
RES_ROW  = 1.60
LINE     = 1.00    # pitch of the switch-node lines on Metal3

SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def sizes():
    """Device sizes of the schematic: {instance: {w, l, ng}} in um."""
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        values = {}
        for key, number, unit in re.findall(r"\b(w|l|ng)=([0-9.]+)([unm]?)", " ".join(words)):
            values[key] = float(number) * SCALE.get(unit, 1e6 if key != "ng" else 1.0)
        found[words[0]] = values
    if not found:
        raise SystemExit(f"no devices read from {SCHEMATIC}")
    return found


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """Rectangles in one cell, drawn by distance u from the axis on either side."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def side(self, sign, layer, u0, y0, u1, y1):
        self.box(layer, sign * u0, y0, sign * u1, y1)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    def vias(self, layer, x0, y0, x1, y1, size, space, margin):
        """A centred array of square cuts inside a box, kept margin from its edges."""
        def places(low, high):
            count = max(1, int((high - low - 2 * margin + space) // (size + space)))
            start = (low + high - count * size - (count - 1) * space) / 2
            return [start + index * (size + space) for index in range(count)]
        for x in places(min(x0, x1), max(x0, x1)):
            for y in places(y0, y1):
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Via stack between two metals over one box (Metal1 = 1 ... Metal5 = 5)."""
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        cuts = [VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high):
            self.box(metals[level - 1], x0, y0, x1, y1)
            self.vias(cuts[level - 1], x0, y0, x1, y1, 0.19, 0.22, 0.05)
        self.box(metals[high - 1], x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
def row(draw, y, fingers, pulldown, flip, reach):
    """One row of fingers centred on the axis. Even strips (both ends) go out on the
    upper Metal2 bus, to the left unless flipped, odd strips on the lower bus the other
    way; a pull-down finger to a vss strip sits beyond the first even strip."""
    sign = -1 if flip else 1
    half = (fingers * PITCH + STRIP) / 2
    first = -1 if pulldown else 0
    left = -half + first * PITCH
    draw.box(ACTIV, sign * left, y, sign * half, y + 2.0)
    for index in range(first, fingers + 1):
        strip = -half + index * PITCH
        low, high, contacts = REACH["whole" if index < 0 else "upper" if index % 2 == 0 else "lower"]
        draw.box(METAL1, sign * (strip + 0.045), y + low, sign * (strip + 0.255), y + high)
        for contact in contacts:
            cy = y + 0.07 + contact * 0.34
            draw.box(CONT, sign * (strip + 0.07), cy, sign * (strip + 0.23), cy + 0.16)
        if index < 0:
            draw.box(METAL1, sign * (strip + 0.255), y + 0.6, -sign * (reach["tie"] + 0.3), y + 1.4)
            continue
        band = UPPER if index % 2 == 0 else LOWER
        middle = y + (band[0] + band[1]) / 2
        draw.box(VIA1, sign * (strip + 0.055), middle - 0.095, sign * (strip + 0.245), middle + 0.095)
    for index in range(first, fingers):
        gate = -half + index * PITCH + 0.34
        draw.box(GATPOLY, sign * gate, y - 0.18, sign * (gate + LENGTH), y + 2.18)
    for band, out in ((UPPER, -1), (LOWER, 1)):
        side = sign * out
        u0, u1 = reach["stack"] - 1.2, reach["stack"]
        draw.box(METAL2, side * u1, y + band[0], -side * half, y + band[1])
        for layer in (METAL3, METAL4):
            draw.side(side, layer, u0, y + band[0], u1, y + band[1])
        for cut in (VIA2, VIA3, VIA4):
            draw.vias(cut, side * u0, y + band[0], side * u1, y + band[1], 0.19, 0.22, 0.05)


def bar(draw, y, reach, gates):
    """Poly bar above a row at y, strapped in Metal1 and lifted to Metal2 at both ends."""
    draw.box(GATPOLY, -gates, y + BAR[0], gates, y + BAR[1])
    draw.box(METAL1, -reach["strap"], y + STRAP[0], reach["strap"], y + STRAP[1])
    count = int((2 * gates - 0.3) // PITCH) + 1
    start = -(count - 1) * PITCH / 2 - 0.08
    for index in range(count):
        x = start + index * PITCH
        draw.box(CONT, x, y + 2.30, x + 0.16, y + 2.46)
    for sign in (-1, 1):
        u = reach["strap"] - 0.145
        draw.side(sign, VIA1, u - 0.19, y + 2.285, u, y + 2.475)


def group(draw, bit, fingers, rows, centre, reach):
    """The switch and pull-downs of one bit: rows in pairs, the second of each pair
    flipped, so that each side gets as many end strips and as much upper bus."""
    height = rows * ROW + 0.4
    bottom = centre - height / 2 + 0.58
    gates = (fingers * PITCH + STRIP) / 2 + PITCH - 0.34
    spine = reach["spine"] + bit * SPINE
    for index in range(rows):
        y = bottom + index * ROW
        row(draw, y, fingers, index < 2, index % 2 == 1, reach)
        bar(draw, y, reach, gates)
        if index == 0:
            bar(draw, y - ROW, reach, gates)
    for index in range(-1, rows):
        y = bottom + index * ROW
        for sign in (-1, 1):
            draw.side(sign, METAL2, reach["strap"] - 0.34, y + STRAP[0], spine + 0.25, y + STRAP[1])
            draw.side(sign, VIA2, spine - 0.095, y + 2.285, spine + 0.095, y + 2.475)
    return bottom - ROW + BAR[0], bottom + (rows - 1) * ROW + BAR[1]


# ----------------------------------------------------------------------------
# MIMs and resistors
# ----------------------------------------------------------------------------
def mim(draw, x0, y0, width):
    """RF MIM over PWell block: Metal5 bottom plate, TopMetal1 top plate on Vmim."""
    draw.box(MIM, x0, y0, x0 + width, y0 + width)
    draw.box(METAL5, x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + width + 0.6)
    draw.box(TOPMETAL, x0 + 0.36, y0 + 0.36, x0 + width - 0.36, y0 + width - 0.36)
    draw.box(PWBLOCK, x0 - 1.0, y0 - 1.0, x0 + width + 1.0, y0 + width + 1.0)
    draw.vias(VMIM, x0, y0, x0 + width, y0 + width, 0.42, 0.425, 0.78)


def resistor(draw, sign, u0, y, length):
    """rppd along x from u0 outwards: body 0.5 um wide, heads with contacts and Metal1."""
    u1 = u0 + length
    draw.side(sign, POLYRES, u0, y, u1, y + 0.5)
    draw.side(sign, SALBLOCK, u0, y - 0.2, u1, y + 0.7)
    draw.side(sign, PSD, u0 - 0.61, y - 0.18, u1 + 0.61, y + 0.68)
    draw.side(sign, EXTBLOCK, u0 - 0.61, y - 0.18, u1 + 0.61, y + 0.68)
    draw.side(sign, EXTBLOCK, u0, y - 0.2, u1, y + 0.7)
    for head, out in ((u0, -1), (u1, 1)):
        draw.side(sign, GATPOLY, head, y, head + out * 0.43, y + 0.5)
        draw.side(sign, CONT, head + out * 0.2, y + 0.07, head + out * 0.36, y + 0.43)
        draw.side(sign, METAL1, head + out * 0.13, y + 0.02, head + out * 0.43, y + 0.48)


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
def bank(library):
    devices = sizes()
    cell = library.new_cell("bank")
    draw = Drawing(cell)

    widest = max(devices[f"xs{bit}"]["w"] / devices[f"xs{bit}"]["ng"] for bit in range(4))
    if any(abs(devices[f"xs{bit}"]["w"] / devices[f"xs{bit}"]["ng"] - 2.0) > 1e-6 for bit in range(4)):
        raise SystemExit(f"the rows are drawn for 2 um fingers, the schematic has {widest} um")
    fingers = {bit: int(devices[f"xs{bit}"]["ng"]) for bit in range(4)}
    per_row = {bit: min(fingers[bit] // 2, 44) for bit in range(4)}
    rows = {bit: fingers[bit] // per_row[bit] for bit in range(4)}
    plates = {bit: devices[f"xca{bit}"]["w"] for bit in range(4)}

    # ---- columns, by distance from the axis -------------------------------------
    active = max((per_row[bit] * PITCH + STRIP) / 2 + PITCH for bit in range(4))
    reach = {"strap": active + 0.5, "tie": active + 0.9, "spine": active + 2.2,
             "stack": active + 6.4}
    inner = reach["stack"] + 0.7
    lines = inner + max(plates.values()) + 1.6

    # ---- heights: resistors, joins, then MIMs from the bottom -------------------
    join = 4 * RES_ROW + 0.6
    floor = join + 0.6 + 4 * 0.6 + 1.2
    centres, y = {}, floor
    for bit in range(4):
        centres[bit] = y + plates[bit] / 2
        y += plates[bit] + MIM_GAP

    # ---- switches, pull-downs and gate spines ------------------------------------
    extents = {bit: group(draw, bit, per_row[bit], rows[bit], centres[bit], reach) for bit in range(4)}
    top = max(high for _, high in extents.values())
    for bit in range(4):
        spine = reach["spine"] + bit * SPINE
        level = join + 1.2 + bit * 0.6
        for sign in (-1, 1):
            draw.side(sign, METAL3, spine - 0.25, level, spine + 0.25, extents[bit][1])
            draw.side(sign, VIA2, spine - 0.095, level + 0.085, spine + 0.095, level + 0.275)
        draw.box(METAL2, -spine - 0.25, level, spine + 0.25, level + 0.36)
        draw.label(METAL3, f"b{bit}", -spine, level + 0.18)

    # ---- substrate ties and vss --------------------------------------------------
    for sign in (-1, 1):
        u0, u1 = reach["tie"] - 0.05, reach["tie"] + 0.75
        draw.side(sign, ACTIV, u0, join, u1, top)
        draw.side(sign, PSD, u0 - 0.03, join - 0.03, u1 + 0.03, top + 0.03)
        draw.side(sign, METAL1, u0 + 0.05, join, u1 - 0.05, top)
        count = int((top - join - 0.2) // 0.36)
        for index in range(count):
            cy = join + 0.1 + index * 0.36
            draw.side(sign, CONT, reach["tie"] + 0.27, cy, reach["tie"] + 0.43, cy + 0.16)
    draw.box(METAL1, -reach["tie"] - 0.7, join, reach["tie"] + 0.7, join + 0.6)
    draw.label(METAL1, "vss", 0, join + 0.3)

    # ---- MIMs, their switch-node lines and bias resistors ------------------------
    length = devices["xrx0"]["l"]
    for sign, tank, node in ((-1, "a", "x"), (1, "b", "y")):
        for bit in range(4):
            width = plates[bit]
            low = centres[bit] - width / 2
            x0 = inner if sign > 0 else -inner - width
            mim(draw, x0, low, width)
            draw.side(sign, METAL5, reach["stack"] - 1.3, low - 0.6, inner, low + width + 0.6)
            if bit < 3:
                draw.side(sign, TOPMETAL, inner + 0.36, low + width - 0.36, inner + 3.36,
                          centres[bit + 1] - plates[bit + 1] / 2 + 0.36)
            line = lines + (3 - bit) * LINE
            tab = centres[bit]
            draw.side(sign, METAL5, inner + width, tab - 0.6, line + 0.35, tab + 0.6)
            draw.stack(sign * (line - 0.35), tab - 0.6, sign * (line + 0.35), tab + 0.6, 3, 5)
            level = bit * RES_ROW
            draw.side(sign, METAL3, line - 0.25, level + 0.05, line + 0.25, tab)
            resistor(draw, sign, 1.0, level, length)
            head = 1.0 + length + 0.28
            draw.side(sign, VIA1, head - 0.095, level + 0.155, head + 0.095, level + 0.345)
            draw.side(sign, METAL2, head - 0.2, level + 0.05, line + 0.25, level + 0.45)
            draw.side(sign, VIA2, line - 0.095, level + 0.155, line + 0.095, level + 0.345)
    for bit in range(4):
        level = bit * RES_ROW
        draw.box(METAL1, -0.9, level + 0.02, 0.9, level + 0.48)
        draw.label(METAL1, f"nb{bit}", 0, level + 0.25)

    # ---- fixed MIM and the tank pins ---------------------------------------------
    fixed = devices["xcfix"]["w"]
    base = top + 1.6
    mim(draw, -fixed / 2, base, fixed)
    pad = (base + 0.36, base + 5.36)
    draw.box(METAL5, fixed / 2, pad[0], fixed / 2 + 4.2, pad[1])
    draw.box(TOPMETAL, -inner - plates[3] + 0.36, pad[0], -fixed / 2 + 1.0, pad[1])
    draw.box(TOPMETAL, fixed / 2 - 0.36 + 1.75, pad[0], inner + plates[3] - 0.36, pad[1])
    draw.vias(TOPVIA1, fixed / 2 + 1.4, pad[0], fixed / 2 + 4.2, pad[1], 0.42, 0.42, 0.45)
    upper = centres[3] + plates[3] / 2 - 0.36
    for sign in (-1, 1):
        draw.side(sign, TOPMETAL, inner + 0.36, upper, inner + plates[3] - 0.36, pad[1])
    draw.label(TOPMETAL, "a", -inner - plates[3] / 2, (pad[0] + pad[1]) / 2)
    draw.label(TOPMETAL, "b", inner + plates[3] / 2, (pad[0] + pad[1]) / 2)
    return cell


def pair(library, cell):
    """The banks of both tanks side by side, the Q bank mirrored."""
    box = cell.bounding_box()
    width = box[1][0] - box[0][0]
    both = library.new_cell("bank_pair")
    both.add(gdstk.Reference(cell, (-width / 2 - 5, 0)))
    # a reflection about x then half a turn mirrors about the y axis
    both.add(gdstk.Reference(cell, (width / 2 + 5, 0), rotation=math.pi, x_reflection=True))
    return both


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    folder = Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library("bank", unit=1e-6, precision=1e-9)
    cell = bank(library)
    library.write_gds(folder / "bank.gds")

    placement = gdstk.Library("bank_pair", unit=1e-6, precision=1e-9)
    placement.add(cell)
    pair(placement, cell)
    placement.write_gds(folder / "bank_pair.gds")
    print(f"wrote {folder / 'bank.gds'} and {folder / 'bank_pair.gds'}")


if __name__ == "__main__":
    main()
