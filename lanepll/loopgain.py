# ----------------------------------------------------------------------------
# loopgain.py: linear loop gain, phase margin and peaking
# ----------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
FILTER_NETLIST = ROOT / "spice" / "lpf.sp"
TOP_NETLIST = ROOT / "spice" / "lanepll.sp"
WIRE_LOADS = ROOT / "spice" / "wires.sp"
TABLE = ROOT / "doc" / "tables" / "loop_margins.csv"

F_REF = 150e6
RATIO = 80 / 3
OFFSET_RATIO = 0.1
CODES = range(0, 8)

# Code k sets BASE_STEPS + k steps of PUMP_STEP (nominal, tt)
PUMP_STEP = 75e-6
BASE_STEPS = 4

# Icp Kvco that the code rule aims at (600 uA at 237 MHz/V), for a 2 MHz
# crossover at tt
DESIGN_GAIN = 1.42e5

# Loop window of the code rule: crossover (Hz) and least phase margin (deg)
CROSSOVER_SPAN = (1.5e6, 2.5e6)
MARGIN_LEAST = 55.0

# Mean of up and down current at vmid in uA (pump bench, commit a9fd778);
# other codes are interpolated between the nearest two measured codes
PUMP_CURRENT = {"tt":   {0: 300.0, 1: 374.7, 2: 449.6, 3: 524.3, 4: 598.8, 5: 673.4, 6: 747.9, 7: 822.4},
                "slow": {0: 254.0, 1: 317.0, 2: 379.9, 3: 442.8, 7: 694.3},
                "fast": {0: 356.2, 3: 622.9, 4: 711.7, 5: 800.4, 6: 889.1, 7: 977.8}}

# Kvco of bands 0 to 15 in MHz/V across the window, vlo to vhi on the
# measured vtune (vco bench, tuning_CORNER.csv, commit 10772e0)
KVCO_BANDS = {"tt":   (298, 287, 276, 265, 256, 247, 239, 230, 225, 218, 211, 204, 198, 192, 187, 182),
              "slow": (396, 384, 357, 345, 337, 327, 318, 309, 307, 299, 292, 286, 281, 275, 270, 265),
              "fast": (279, 268, 258, 249, 240, 232, 224, 217, 211, 205, 198, 193, 187, 182, 176, 171)}

# Both varactors at vtune, small signal with the tanks at rest, at vhi and
# vlo (lpf bench at tt); test_loopgain holds them to that bench.
VARACTOR_LOAD = (1.12e-12, 2.96e-12)


class LoopGainError(ValueError):
    pass


def bisect(function, low, high, steps=60):
    """Root of function between low and high, where it changes sign."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise LoopGainError(f"no sign change between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Filter values from the netlist
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    load: float = 0.0

    @property
    def c3_total(self):
        return self.c3 + self.load


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not kit.is_dir():
        raise LoopGainError("PDK_ROOT must point at a folder holding ihp-sg13g2")
    return kit


def corner_param(path, section, name):
    """A .param of one .LIB section of a kit corner file, as a number."""
    text = Path(path).read_text()
    block = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not block:
        raise LoopGainError(f"{path}: no section {section}")
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+*.\w]+)", block.group(1), re.M)
    if not value:
        raise LoopGainError(f"{path}: no {name} in {section}")
    factors = value.group(1).split("*")
    return math.prod(float(factor) for factor in factors)


def card_param(path, kind, name, key):
    """A parameter of a kit .model or .subckt card."""
    text = Path(path).read_text()
    card = re.search(rf"^\.{kind}\s+{name}\b(.*?)(?=^\s*$|^\.(?!param))", text, re.M | re.S | re.I)
    if not card:
        raise LoopGainError(f"{path}: no {kind} {name}")
    value = re.search(rf"\b{key}\s*=\s*([-+.\deE]+)", card.group(1))
    if not value:
        raise LoopGainError(f"{path}: no {key} in {name}")
    return float(value.group(1))


def kit_values(res="typ", cap="typ", temp=27.0):
    """rppd sheet resistance, end resistance (ohm m) and width offset at the corner's temperature,
    and the MIM density (F/m2)."""
    kit = kit_models()
    cards = kit / "resistors_mod.lib"
    sheet = corner_param(kit / "cornerRES.lib", f"res_{res}", "rsh_rppd")
    density = corner_param(kit / "cornerCAP.lib", f"cap_{cap}", "cap_carea") * 1e12
    tc1 = card_param(cards, "model", "res_rppd", "tc1")
    tc2 = card_param(cards, "model", "res_rppd", "tc2")
    thermal = 1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2
    return {"sheet": sheet * thermal, "end": card_param(cards, "subckt", "rppd", "rzspec") * thermal,
            "widen": card_param(cards, "model", "res_rppd", "xw") * 1e-6, "density": density}


SPICE_NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise LoopGainError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def filter_devices(netlist=FILTER_NETLIST):
    """(kind, node a, node b, w, l) of every rppd and cap_cmim in the filter subcircuit."""
    devices = []
    for line in Path(netlist).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        kind = next((word for word in words if word in ("rppd", "cap_cmim")), None)
        if kind is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        devices.append((kind, words[1], words[2], spice_number(params["w"]), spice_number(params["l"])))
    return devices


def wire_params(path=WIRE_LOADS):
    """The wire-load parameters (.param NAME = VALUE) of the top level."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].replace("=", " = ").split()
        if words and words[0].lower() == ".param":
            if len(words) != 4 or words[2] != "=":
                raise LoopGainError(f"{path}: unreadable parameter line: {line}")
            found[words[1]] = spice_number(words[3])
    return found


def wire_load(net, netlist=TOP_NETLIST, params=WIRE_LOADS):
    """Estimated wire load (cparasitic) on one net of the top level."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 5 and words[0].lower().startswith("x") and words[1] == net and words[3] == "cparasitic":
            value = words[4].split("=", 1)[1]
            if value.startswith("{") and value.endswith("}"):
                name = value[1:-1].strip()
                known = wire_params(params)
                if name not in known:
                    raise LoopGainError(f"{netlist}: wire load {name} of {net} is not in {params}")
                return known[name]
            return spice_number(value)
    raise LoopGainError(f"{netlist}: no wire load on {net}")


def filter_values(res="typ", cap="typ", temp=27.0, load=None, netlist=FILTER_NETLIST):
    """R1, C1, C2, R3 and C3 of the filter netlist at one corner. C3 carries load beside it
    (default: the lighter varactor load and the vtune wire)."""
    if load is None:
        load = VARACTOR_LOAD[0] + wire_load("vtune")
    kit = kit_values(res, cap, temp)
    parts = {"r1": 0.0, "c1": 0.0, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    roles = {("rppd", "vcp", "c1"): "r1", ("cap_cmim", "c1", "vss"): "c1", ("cap_cmim", "vcp", "vss"): "c2",
             ("rppd", "vcp", "vtune"): "r3", ("cap_cmim", "vtune", "vss"): "c3"}
    for kind, a, b, width, length in filter_devices(netlist):
        role = roles.get((kind, a, b)) or roles.get((kind, b, a))
        if role is None:
            raise LoopGainError(f"{netlist}: {kind} from {a} to {b} has no place in the filter")
        if kind == "rppd":
            if parts[role]:
                raise LoopGainError(f"{netlist}: two resistors for {role}")
            parts[role] = kit["sheet"] * length / (width + kit["widen"]) + 2 * kit["end"] / width
        else:
            parts[role] += kit["density"] * width * length
    if not all(parts.values()):
        raise LoopGainError(f"{netlist}: missing {[name for name, value in parts.items() if not value]}")
    return Filter(**parts, load=load)


def corner_filters(name="tt"):
    """Filter values at a corner of the locked limits, with the light and the heavy varactor load."""
    from lanepll import sim
    entry = sim.corners()[name]
    wire = wire_load("vtune")
    return [filter_values(entry["res"], entry["cap"], entry["temp"], load + wire) for load in VARACTOR_LOAD]


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def impedance(filt, s):
    """Pump output to vcp: (R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3)."""
    zero = filt.r1 + 1 / (s * filt.c1)
    ripple = 1 / (s * filt.c2)
    output = filt.r3 + 1 / (s * filt.c3_total)
    return 1 / (1 / zero + 1 / ripple + 1 / output)


def third_pole(filt, s):
    """vtune over vcp."""
    return 1 / (1 + s * filt.r3 * filt.c3_total)


def open_loop(f, icp, kvco, filt, ratio=RATIO):
    """Icp/2pi A/rad, the filter, 2pi Kvco/s rad/V and 1/N; the two 2pi cancel."""
    s = 2j * math.pi * numpy.asarray(f, dtype=float)
    return icp * kvco * impedance(filt, s) * third_pole(filt, s) / (ratio * s)


def crossover(icp, kvco, filt, ratio=RATIO):
    """Natural log of the frequency where the open-loop gain falls through 1."""
    gain = lambda f: math.log(abs(open_loop(f, icp, kvco, filt, ratio)))
    low, high = 1e3, 1e10
    if gain(low) < 0 or gain(high) > 0:
        raise LoopGainError("no unity-gain crossing between 1 kHz and 10 GHz")
    return bisect(lambda logf: gain(math.exp(logf)), math.log(low), math.log(high))


def phase_margin(icp, kvco, filt, ratio=RATIO):
    """Phase margin in degrees and the crossover frequency."""
    fc = math.exp(crossover(icp, kvco, filt, ratio))
    return 180 + math.degrees(numpy.angle(open_loop(fc, icp, kvco, filt, ratio))), fc


def closed_loop(f, icp, kvco, filt, ratio=RATIO):
    """Output phase over reference phase, divided by N (0 dB at DC)."""
    gain = open_loop(f, icp, kvco, filt, ratio)
    return gain / (1 + gain)


def peaking(icp, kvco, filt, ratio=RATIO, points=4000):
    f = numpy.logspace(3, 9, points)
    return float(20 * numpy.log10(numpy.max(numpy.abs(closed_loop(f, icp, kvco, filt, ratio)))))


def bandwidth(icp, kvco, filt, ratio=RATIO):
    """-3 dB frequency of the closed loop, above the crossover."""
    level = lambda logf: 20 * math.log10(abs(closed_loop(math.exp(logf), icp, kvco, filt, ratio))) + 3
    start = crossover(icp, kvco, filt, ratio)
    if level(start) < 0:
        raise LoopGainError("closed loop already 3 dB down at the crossover")
    return math.exp(bisect(level, start, math.log(1e10)))


# ----------------------------------------------------------------------------
# Pump code rule
# ----------------------------------------------------------------------------
def pump_current(code, corner="tt"):
    """Icp of a code at a corner in A, as the pump bench measured it."""
    if code not in CODES:
        raise LoopGainError(f"pump code {code} outside {CODES.start} to {CODES.stop - 1}")
    measured = PUMP_CURRENT[corner]
    if code in measured:
        return measured[code] * 1e-6
    below = max((known for known in measured if known < code), default=None)
    above = min((known for known in measured if known > code), default=None)
    if below is None or above is None:
        raise LoopGainError(f"pump code {code} at {corner} lies outside the measured codes")
    share = (code - below) / (above - below)
    return (measured[below] + share * (measured[above] - measured[below])) * 1e-6


def nominal_current(code):
    """Icp of a code at tt by design, the current the code rule counts on."""
    return (BASE_STEPS + code) * PUMP_STEP


def pump_code(kvco):
    """Code whose nominal Icp Kvco lies nearest DESIGN_GAIN on a log scale."""
    if not kvco > 0:
        raise LoopGainError(f"oscillator gain {kvco} Hz/V is not positive")
    return min(CODES, key=lambda code: abs(math.log(nominal_current(code) * kvco / DESIGN_GAIN)))


def lock_offset(code):
    """Divider lag behind the reference in lock: Ioff/Icp of a reference period, in seconds."""
    pump_current(code)
    return OFFSET_RATIO / F_REF


def margins(kvco, code, corner="tt", icp=None):
    """Phase margin in degrees and closed-loop peaking in dB at one oscillator gain and code,
    the worse of the two varactor loads; icp (A) replaces the code's measured current."""
    figures = loop_figures(kvco, code, corner, icp)
    return figures["margin"], figures["peaking"]


def loop_figures(kvco, code, corner="tt", icp=None):
    """Crossover and -3 dB bandwidth (lowest and highest, Hz), least phase margin (deg) and largest
    peaking (dB) over the two varactor loads, at one oscillator gain and code."""
    icp = icp or pump_current(code, corner)
    crossings, widths, margins_deg, peaks = [], [], [], []
    for filt in corner_filters(corner):
        margin, fc = phase_margin(icp, kvco, filt)
        crossings.append(fc)
        margins_deg.append(margin)
        widths.append(bandwidth(icp, kvco, filt))
        peaks.append(peaking(icp, kvco, filt))
    return {"code": code, "icp": icp, "crossover": (min(crossings), max(crossings)),
            "bandwidth": (min(widths), max(widths)), "margin": min(margins_deg), "peaking": max(peaks)}


def window_misses(rows):
    """Rows whose crossover leaves CROSSOVER_SPAN or whose margin is under MARGIN_LEAST."""
    low, high = CROSSOVER_SPAN
    return [row for row in rows
            if row["crossover"][0] < low or row["crossover"][1] > high or row["margin"] < MARGIN_LEAST]


# ----------------------------------------------------------------------------
# Margin table
# ----------------------------------------------------------------------------
def band_table(kvcos=KVCO_BANDS):
    """Loop figures of every band at every corner, with the code the rule picks for the band's Kvco."""
    from lanepll import sim
    rows = []
    for corner in sim.corners():
        for band, kvco in enumerate(kvcos[corner]):
            kvco = kvco * 1e6
            figures = loop_figures(kvco, pump_code(kvco), corner)
            rows.append(dict(figures, corner=corner, band=band, kvco=kvco))
    return rows


def main():
    rows = band_table()
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Corner,Band,Kvco (MHz/V),Code,Icp (uA),Crossover (MHz),-3 dB bandwidth (MHz),Phase margin (deg),Peaking (dB)"]
    for row in rows:
        lines.append(f"{row['corner']},{row['band']},{row['kvco'] / 1e6:.0f},{row['code']},{row['icp'] * 1e6:.0f},"
                     f"{row['crossover'][0] / 1e6:.2f} to {row['crossover'][1] / 1e6:.2f},"
                     f"{row['bandwidth'][0] / 1e6:.2f} to {row['bandwidth'][1] / 1e6:.2f},"
                     f"{row['margin']:.1f},{row['peaking']:.2f}")
    TABLE.write_text("\n".join(lines) + "\n")
    low = min(rows, key=lambda row: row["crossover"][0])
    high = max(rows, key=lambda row: row["crossover"][1])
    worst = min(rows, key=lambda row: row["margin"])
    print(f"{TABLE}: {len(rows)} rows, crossover {low['crossover'][0] / 1e6:.2f} MHz ({low['corner']}, band {low['band']}) "
          f"to {high['crossover'][1] / 1e6:.2f} MHz ({high['corner']}, band {high['band']}), least margin "
          f"{worst['margin']:.1f} deg ({worst['corner']}, band {worst['band']}, code {worst['code']})")
    misses = window_misses(rows)
    if misses:
        print(f"{len(misses)} rows outside {CROSSOVER_SPAN[0] / 1e6:g} to {CROSSOVER_SPAN[1] / 1e6:g} MHz "
              f"or under {MARGIN_LEAST:g} deg")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
