#!/usr/bin/env python3
# writes xschem/rtrim.sch (the path is taken relative to this script)
import math
import os

R_TOP = 156e3
R_NOMINAL = 31.25e3
LSB = 0.6 * R_NOMINAL / 127
SEGMENT_LENGTH = 1.3
RSIL_SHARE = 0.0067
TOP_SEGMENTS = 4
SWITCH_WIDTH = 64.0
SWITCH_FINGERS = 8

# ohm um of an lv nmos at vgs 1.2 V, 27 C
SWITCH_RON_UM = 626.0

# segments per bit, bit 0 first
BIT_SEGMENTS = [1, 1, 1, 2, 3, 6, 12]


def rppd_ohm(w, l):
    # typical rppd fitted to the kit model, body and both heads
    return 256.95 * l / (w + 0.006) + 73.18 / (w + 0.0219)


def rppd_width(target, l, grid=round):
    low, high = 0.5, 50.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if rppd_ohm(middle, l) > target:
            low = middle
        else:
            high = middle
    return grid(low / 0.005) * 0.005


def rsil_length(target, w=0.5):
    return round((target - 15.3) * (w + 0.01) / 7.0, 2)


def switch_ron():
    return SWITCH_RON_UM / SWITCH_WIDTH


def bit_resistance(k):
    # a shorted bit still leaves R || Ron, so R is raised to keep the step at 2^k LSB
    step = LSB * 2 ** k
    ron = switch_ron()
    return 0.5 * (step + math.sqrt(step * step + 4 * step * ron))


lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = {"label": 0}


def label(x, y, net, flip=0):
    count["label"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['label']} lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def resistor(name, model, x, y, top, bottom, w, l):
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} w={w:.3f}e-6 l={l:.3f}e-6 model={model} body=VSS spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def split_widths(total, n, l):
    # n - 1 equal segments on the 5 nm grid, the last one takes up the rounding
    width = rppd_width(total / n, l, math.floor)
    rest = total - (n - 1) * rppd_ohm(width, l)
    return [width] * (n - 1) + [rppd_width(rest, l)]


def chain(prefix, model, x, top, bottom, widths, lengths, named=None):
    nodes = [top] + [f"{prefix}_{i + 1}" for i in range(len(widths) - 1)] + [bottom]
    for index, net in (named or {}).items():
        nodes[index] = net
    for i, (w, l) in enumerate(zip(widths, lengths)):
        resistor(f"R{prefix}_{i + 1}", model, x, 80 * i, nodes[i], nodes[i + 1], w, l)


pins = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VR"), ("iopin", "TAP"), ("iopin", "PRESET")]
pins += [("ipin", f"TRIM[{k}]") for k in range(6, -1, -1)]
for index, (kind, net) in enumerate(pins):
    lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

# r_top
top_length = round((R_TOP / TOP_SEGMENTS - rppd_ohm(0.5, 0.0)) / (rppd_ohm(0.5, 1.0) - rppd_ohm(0.5, 0.0)), 2)
text(-40, -120, "r_top, plain rppd, long segments")
text(-40, -90, "PRESET halfway up r_top, near 3.5 V_TAP, sets VTH before the loop runs")
chain("top", "rppd", 0, "VR", "TAP", [0.5] * TOP_SEGMENTS, [top_length] * TOP_SEGMENTS, {TOP_SEGMENTS // 2: "PRESET"})

# fixed part of r_t
shorted = sum(bit_resistance(k) * switch_ron() / (bit_resistance(k) + switch_ron()) for k in range(7))
fixed = 0.7 * R_NOMINAL - shorted
rsil_ohm = RSIL_SHARE * R_NOMINAL
segments = math.ceil((fixed - rsil_ohm) / rppd_ohm(0.5, SEGMENT_LENGTH))
fixed_widths = split_widths(fixed - rsil_ohm, segments, SEGMENT_LENGTH)
text(160, -160, "r_t fixed part")
text(160, -120, f"rsil share and l {SEGMENT_LENGTH}u chosen by minimax of the tc over bcs, typ and wcs")
resistor("Rtc", "rsil", 200, -100, "TAP", "silicide", 0.5, rsil_length(rsil_ohm))
chain("fixed", "rppd", 200, "silicide", "bit0", fixed_widths, [SEGMENT_LENGTH] * segments)

# trim bits, larger bits nearer VSS
for k, n in enumerate(BIT_SEGMENTS):
    x = 500 + 300 * k
    top = f"bit{k}"
    bottom = f"bit{k + 1}" if k < 6 else "VSS"
    text(x - 40, -160, f"bit {k}, {n} x l {SEGMENT_LENGTH}u")
    chain(f"bit{k}", "rppd", x, top, bottom, split_widths(bit_resistance(k), n, SEGMENT_LENGTH), [SEGMENT_LENGTH] * n)

    sx, sy = x + 100, -300
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {sx} {sy} 0 0 "
                 f"{{name=Mshort{k} l=0.13u w={SWITCH_WIDTH:g}u ng={SWITCH_FINGERS} m=1 model=sg13_lv_nmos spiceprefix=X}}")
    label(sx + 20, sy - 30, top, 1)
    label(sx - 20, sy, f"short{k}")
    label(sx + 20, sy + 30, bottom, 1)
    label(sx + 20, sy, "VSS", 1)
    text(sx + 40, sy - 60, f"w {SWITCH_WIDTH:g}u so Ron is about {switch_ron():.0f} ohm")

    ix, iy = x + 40, -420
    lines.append(f"C {{sg13g2_stdcells/sg13g2_inv_1.sym}} {ix} {iy} 0 0 {{name=xinvert{k} VDD=VDD VSS=VSS prefix=sg13g2_ }}")
    label(ix - 40, iy, f"TRIM[{k}]")
    label(ix + 40, iy, f"short{k}", 1)

here = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(here, "rtrim.sch"), "w") as schematic:
    schematic.write("\n".join(lines) + "\n")
