# ----------------------------------------------------------------------------
# cal_sheet.py    Sheet and gates for the calibration comparator
# ----------------------------------------------------------------------------

import math
import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent

W_MIN      = 0.42
STATIC_WN  = 0.42
STATIC_WP  = 0.84
FINGER_MAX = 5.0


# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX - 1e-9))


def split_width(width, mult=1):
    """Width and multiplier that keep a device out of the 5 to 7 um bin."""
    # The kit's 5 to 7 um bins misbehave at ff and -40 C (the nfet fails its
    # parameter check, the pfet runs weak), so such a device is split in two.
    if 5.0 <= width < 7.0:
        return round(width / 2, 2), 2 * mult
    return width, mult


def mos_line(name, model, x, y, width, nf, mult=1, length=0.15):
    half_d = (nf + 1) // 2
    half_s = (nf + 2) // 2
    finger = width / nf
    ad = half_d * finger * 0.29
    as_ = half_s * finger * 0.29
    pd = 2 * half_d * (finger + 0.29)
    ps = 2 * half_s * (finger + 0.29)
    nr = 0.29 / width
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} "
            f"nf={nf} mult={mult} ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g} "
            f"nrd={nr:.4g} nrs={nr:.4g} sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")


def label(x, y, net, number, right=False):
    flip = "0 1" if right else "0 0"
    return f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{number} lab={net}}}"


def text(body, x, y, size=0.15):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, banner):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      text(banner, -400, -1000, 0.3)]
        self.labels = 0
        self.devices = 0
        self.points = {}
        self.x = 0
        self.y = -400

    def add(self, line):
        self.lines.append(line)

    def note(self, body, size=0.2):
        self.y += 40
        self.add(text(body, -200, self.y, size))

    def row(self, title):
        self.y += 400
        self.x = 0
        self.add(text(title, -200, self.y - 160, 0.25))

    def slot(self):
        x, y = self.x, self.y
        self.x += 500
        if self.x >= 8000:
            self.x = 0
            self.y += 300
        return x, y

    def label(self, x, y, net, right=False):
        # Labels that land on one point join their nets in xschem.
        if self.points.setdefault((x, y), net) != net:
            raise ValueError(f"{net} and {self.points[(x, y)]} meet at {x} {y}")
        self.labels += 1
        self.add(label(x, y, net, self.labels, right))

    def ports(self, ports):
        for n, (kind, net) in enumerate(ports):
            self.add(f"C {{devices/{kind}.sym}} -200 {-900 + 30 * n} 0 0 {{name=p{n + 1} lab={net}}}")

    def mos(self, name, pmos, gate, drain, source, width, reason, length=0.15, mult=1):
        x, y = self.slot()
        self.devices += 1
        model = "pfet_01v8" if pmos else "nfet_01v8"
        width, mult = split_width(round(max(W_MIN, width), 2), mult)
        self.add(mos_line(name, model, x, y, width, fingers(width), mult, length))
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, "vdd" if pmos else "vss", True)
        self.add(text(reason, x + 40, y - 10))

    def resistor(self, name, model, plus, minus, width, length, reason, mult=1):
        x, y = self.slot()
        self.devices += 1
        self.add(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width:g} L={length:g} "
                 f"model={model} spiceprefix=X mult={mult}}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        if model != "res_generic_po":
            self.label(x - 20, y, "vss")
        self.add(text(reason, x + 40, y - 10))

    def capacitor(self, name, top, bottom, side, reason):
        x, y = self.slot()
        self.devices += 1
        self.add(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                 f"W={side:g} L={side:g} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        self.add(text(reason, x + 40, y - 10))

    def inv(self, name, a, y, reason, wn=STATIC_WN, wp=STATIC_WP):
        self.mos(f"MP{name}", True, a, y, "vdd", wp, reason)
        self.mos(f"MN{name}", False, a, y, "vss", wn, reason)

    def nand(self, name, a, b, y, reason, wn=STATIC_WN, wp=STATIC_WP):
        self.mos(f"MP{name}_a", True, a, y, "vdd", wp, reason)
        self.mos(f"MP{name}_b", True, b, y, "vdd", wp, reason)
        self.mos(f"MN{name}_a", False, a, y, f"{name.lower()}_s", wn, f"{reason}, stacked")
        self.mos(f"MN{name}_b", False, b, f"{name.lower()}_s", "vss", wn, f"{reason}, stacked")

    def nor(self, name, a, b, y, reason, wn=STATIC_WN, wp=STATIC_WP):
        self.mos(f"MP{name}_a", True, a, y, f"{name.lower()}_s", wp, f"{reason}, stacked")
        self.mos(f"MP{name}_b", True, b, f"{name.lower()}_s", "vdd", wp, f"{reason}, stacked")
        self.mos(f"MN{name}_a", False, a, y, "vss", wn, reason)
        self.mos(f"MN{name}_b", False, b, y, "vss", wn, reason)

    def gate_pass(self, name, a, y, on, off, reason, width=W_MIN):
        """Transmission gate from a to y, conducting when on is high and off is low."""
        self.mos(f"MN{name}", False, on, y, a, width, reason)
        self.mos(f"MP{name}", True, off, y, a, width, reason)

    def save(self, cell):
        (CELLS / f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

def symbol(cell, title, left, right):
    """A box with the left pins as inputs and the right ones as outputs or supplies."""
    rows = max(len(left), len(right))
    half = 20 * rows + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"T {{{cell}.sym    {title}}} -80 {-half - 60} 0 0 0.2 0.2 {{}}",
             f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 80 {-half} 80 {half} {{}}",
             f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {-half} {{}}"]
    for side, pins in ((-1, left), (1, right)):
        for n, (pin, direction) in enumerate(pins):
            x, y = 100 * side, -half + 40 + 40 * n
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
            lines.append(f"L 4 {x} {y} {80 * side} {y} {{}}")
            lines.append(f"T {{{pin}}} {75 * side} {y - 5} 0 {0 if side < 0 else 1} 0.12 0.12 {{}}")
    lines += [f"T {{@symname}} 0 {half - 40} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{@name}} 0 {half - 20} 0 0 0.2 0.2 {{hcenter=true}}"]
    (CELLS / f"{cell}.sym").write_text("\n".join(lines) + "\n")
