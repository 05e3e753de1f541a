#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thr_dac.py    Writes the three threshold DAC schematics and symbols
# ----------------------------------------------------------------------------

import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent

STEPS       = 360
BITS        = 6
UNIT_W      = 0.35
UNIT_L      = 149
TRIM_W      = 2.85
WIRE_FF     = 20
SLICER_FF   = 15

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# centre: vth at code 32 as a fraction of vdd; the step is vdd / STEPS.
# cap_side: unit MIM side in um. slicer_p kicks the low window hardest.
WINDOWS = {
    "thr_dac_lo":  dict(centre=1 / 3, label="vdd / 3",   cap_side=3.5),
    "thr_dac_mid": dict(centre=1 / 2, label="vdd / 2",   cap_side=3.0),
    "thr_dac_hi":  dict(centre=2 / 3, label="2 vdd / 3", cap_side=3.0),
}


# ----------------------------------------------------------------------------
# Kit values at tt
# ----------------------------------------------------------------------------

def xhigh_ohms(width, length):
    """res_xhigh_po body and heads at tt, as the kit model computes them."""
    weff = width - 0.056
    crowding = 0.0672 * max(0.69 - width, 0)
    head = 188.2 / (weff - crowding + 1.41)
    return 2 * head + 2000 * (length - 0.0592) / (weff - crowding)


def xhigh_length(width, ohms):
    weff = width - 0.056
    crowding = 0.0672 * max(0.69 - width, 0)
    head = 188.2 / (weff - crowding + 1.41)
    return (ohms - 2 * head) * (weff - crowding) / 2000 + 0.0592


def poly_end_ff(width, length):
    """Half of the resistor's capacitance to substrate, lumped at each end by the kit model."""
    return 0.5 * 0.106 * (width - 0.056) * (length + 2.08)


def mim_ff(side):
    return 2.0 * (side + 0.15) ** 2


UNIT_OHMS = xhigh_ohms(UNIT_W, UNIT_L)


class Schematic:
    def __init__(self, banner, cap_side):
        self.cap_side = cap_side
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{banner}}} -400 -400 0 0 0.3 0.3 {{}}"]
        self.count = 0
        self.devices = 0

    def label(self, x, y, net, flip=False):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{self.count} lab={net}}}")

    def text(self, x, y, words, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def mos(self, model, name, x, y, drain, gate, source, body, width, why, mult=1, fingers=1):
        self.devices += 1
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L=0.15 W={width:g} "
                          f"nf={fingers} mult={mult} {JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        self.text(x + 60, y - 10, why)

    def resistor(self, name, x, y, plus, minus, width, length, mult, why):
        self.devices += 1
        self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 {{name={name} W={width:g} "
                          f"L={length:.4g} model=res_xhigh_po spiceprefix=X mult={mult}}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.label(x - 20, y, "vss")
        self.text(x + 40, y - 10, why)

    def capacitor(self, name, x, y, top, bottom, units, why):
        self.devices += 1
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={self.cap_side:g} L={self.cap_side:g} MF={units} spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        self.text(x + 40, y - 10, why)

    def save(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def cell(name, spec):
    upper = round(STEPS * spec["centre"]) - 2 ** (BITS - 1)
    lower = STEPS - (2 ** BITS - 1) - upper
    upper_length = xhigh_length(TRIM_W, UNIT_OHMS / upper)
    lower_length = xhigh_length(TRIM_W, UNIT_OHMS / lower)
    parasitic_ff = (poly_end_ff(UNIT_W, UNIT_L) * (2 ** BITS - 1) + poly_end_ff(TRIM_W, upper_length)
                    + poly_end_ff(TRIM_W, lower_length) + WIRE_FF + SLICER_FF)
    unit_ff = mim_ff(spec["cap_side"])
    parasitic_units = round(parasitic_ff / unit_ff)

    sheet = Schematic(f"{name}.sch    Threshold DAC, generated by cells/gen/thr_dac.py", spec["cap_side"])
    ports = [("ipin", "code[5:0]"), ("ipin", "en"), ("opin", "vth"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (pin_kind, net) in enumerate(ports):
        sheet.pin(pin_kind, -360, -320 + 30 * index, net)

    sheet.text(0, -220, "Binary-weighted resistor DAC with a matched capacitor divider", 0.25)
    sheet.text(0, -190, f"Every leg is a number of units, one unit being {UNIT_OHMS / 1e6:.2f} Mohm and "
                        f"{unit_ff:.1f} fF, and vth = vdd x ({upper} + code) / {STEPS} at tt. The upper leg "
                        f"has {upper} units to vdd, the lower leg {lower} units to vss, and bit k drives 2^k "
                        "units to vdd or vss.")
    sheet.text(0, -165, "Each leg carries the same capacitance per unit as conductance, so vth lands on its "
                        "value as soon as the legs switch. In idle the footer is off and every node rests at "
                        "vdd with no current, whatever the idle time.")
    sheet.text(0, -140, f"The upper capacitor is short by {parasitic_units} units ({parasitic_ff:.0f} fF): "
                        "the poly ends, the wire and the slicer gate on vth, which also stay put at wake.")

    # code inverters and leg drivers
    for bit in range(BITS):
        x = 700 * bit
        units = 2 ** bit
        plural = f"{units} unit{'s' if units > 1 else ''}"
        sheet.text(x, -60, f"Bit {bit}, {plural}", 0.2)
        sheet.mos("pfet_01v8", f"MPC{bit}", x, 0, f"code_b{bit}", f"code[{bit}]", "vdd", "vdd", 0.84,
                  "minimum, static code")
        sheet.mos("nfet_01v8", f"MNC{bit}", x, 100, f"code_b{bit}", f"code[{bit}]", "vss", "vss", 0.42,
                  "minimum, static code")
        sheet.mos("pfet_01v8", f"MPD{bit}", x, 250, f"leg{bit}", f"code_b{bit}", "vdd", "vdd", 0.84,
                  f"m = {units}: 0.84 um per resistor unit, on-resistance 0.3 % of it", mult=units)
        sheet.mos("nfet_01v8", f"MND{bit}", x, 350, f"leg{bit}", f"code_b{bit}", "vss_on", "vss", 0.42,
                  f"m = {units}: 0.42 um per resistor unit, on-resistance 0.2 % of it", mult=units)
        sheet.resistor(f"R{bit}", x, 500, f"leg{bit}", "vth", UNIT_W, UNIT_L, units,
                       f"m = {units}: {plural} of {UNIT_W} x {UNIT_L} um")
        sheet.capacitor(f"C{bit}", x, 650, "vth", f"leg{bit}", units,
                        f"MF = {units}: {plural} of {spec['cap_side']:g} um square")

    # upper and lower legs
    x = 700 * BITS
    sheet.text(x, -60, "Upper and lower legs", 0.2)
    sheet.resistor("RU", x, 0, "vdd", "vth", TRIM_W, upper_length, 1,
                   f"{upper} units: L from the kit's head and body at tt")
    sheet.capacitor("CU", x, 150, "vdd", "vth", upper - parasitic_units,
                    f"MF = {upper - parasitic_units}: {upper} units less the parasitic on vth")
    sheet.resistor("RD", x, 300, "vth", "vss_on", TRIM_W, lower_length, 1,
                   f"{lower} units: L from the kit's head and body at tt")
    sheet.capacitor("CD", x, 450, "vth", "vss_on", lower, f"MF = {lower}: {lower} units")

    # footer
    sheet.text(x, 560, "Footer", 0.2)
    sheet.mos("nfet_01v8", "MF", x, 650, "vss_on", "en", "vss", "vss", 64,
              "W = 64 um: most of the decoupling returns through it, so its ohms add to kickback",
              fingers=16)

    # wire estimate
    sheet.lines.append(f'C {{devices/capa.sym}} {x} 800 0 0 {{name=Cw1 m=1 value={WIRE_FF}f footprint=1206 '
                       'device="wire estimate"}')
    sheet.label(x, 770, "vth", True)
    sheet.label(x, 830, "vss", True)
    sheet.text(x + 40, 790, "wire estimate: vth route to the slicer")
    sheet.save(CELLS / f"{name}.sch")
    return sheet.devices


def symbol(name, label):
    pins = [("code[5:0]", "in", -80, -40), ("en", "in", -80, -20), ("vth", "out", 80, -40),
            ("vdd", "inout", -80, 20), ("vss", "inout", -80, 40)]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"T {{{name}.sym    Threshold DAC, window at {label}}} -60 -120 0 0 0.2 0.2 {{}}",
             "L 4 -60 -60 60 -60 {}", "L 4 60 -60 60 60 {}", "L 4 60 60 -60 60 {}", "L 4 -60 60 -60 -60 {}"]
    for pin, direction, x, y in pins:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
    for pin, direction, x, y in pins:
        inner = -60 if x < 0 else 60
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"T {{{pin}}} {inner + 5 if x < 0 else inner - 5} {y - 5} 0 {0 if x < 0 else 1} 0.12 0.12 {{}}")
    lines += ["T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true}", "T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}"]
    (CELLS / f"{name}.sym").write_text("\n".join(lines) + "\n")


def main():
    for name, spec in WINDOWS.items():
        devices = cell(name, spec)
        symbol(name, spec["label"])
        print(f"{name}: {devices} kit devices")


if __name__ == "__main__":
    main()
