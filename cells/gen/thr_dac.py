#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thr_dac.py    Writes the three threshold DAC schematics and symbols
# ----------------------------------------------------------------------------

import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent

UNIT_W      = 2
UNIT_L      = 1.13
TAPS        = 64
STRING      = 360
SWITCH_OHMS = 100

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# radices: mux stages from the taps to vth; a radix-4 stage takes two code bits
# through a decoder, a radix-2 stage takes one bit straight from the inverters.
# pmos_from: first code passed by PMOS switches (64 means NMOS only).
# widths: switch width per stage in um, NMOS and PMOS.
# share: the reserve capacitor side and the rail that it holds in idle.
WINDOWS = {
    "thr_dac_lo": dict(
        centre=1 / 3, label="vdd / 3", cut="top", radices=[4, 4, 2, 2], pmos_from=64,
        nmos="nfet_01v8_lvt",
        widths={"n": [4, 8, 16, 24], "p": [0, 0, 0, 0]},
        vth_side=28, share_side=24, share_rail="vdd", reset=False),
    "thr_dac_mid": dict(
        centre=1 / 2, label="vdd / 2", cut="top", radices=[4, 2, 2, 2, 2], pmos_from=48,
        nmos="nfet_01v8_lvt",
        widths={"n": [12, 16, 24, 32, 48], "p": [24, 32, 48, 64, 64]},
        vth_side=24, share_side=34, share_rail="vdd", reset=True),
    "thr_dac_hi": dict(
        centre=2 / 3, label="2 vdd / 3", cut="bottom", radices=[4, 4, 2, 2], pmos_from=0,
        nmos="nfet_01v8",
        widths={"n": [0, 0, 0, 0], "p": [16, 32, 48, 64]},
        vth_side=29, share_side=25, share_rail="vss", reset=False),
}


class Schematic:
    def __init__(self, banner):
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

    def mos(self, model, name, x, y, drain, gate, source, body, width, why, length=0.15):
        fingers = max(1, round(width / 6))
        self.devices += 1
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width:g} "
                          f"nf={fingers} mult=1 {JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        self.text(x + 60, y - 10, why)

    def resistor(self, name, x, y, plus, minus, length, why=None):
        self.lines.append(f"C {{sky130_fd_pr/res_generic_po.sym}} {x} {y} 0 0 {{name={name} W={UNIT_W} "
                          f"L={length:.4g} model=res_generic_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        if why:
            self.text(x + 40, y - 10, why)

    def capacitor(self, name, x, y, top, side, why):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={side} L={side} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, "vss", True)
        self.text(x + 40, y - 10, why)

    def save(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def inverter(sheet, name, x, y, a, y_net, why):
    sheet.mos("pfet_01v8", f"MP{name}", x, y, y_net, a, "vdd", "vdd", 0.84, why)
    sheet.mos("nfet_01v8", f"MN{name}", x, y + 80, y_net, a, "vss", "vss", 0.42, why)


def nor2(sheet, name, x, y, a, b, y_net):
    why = "static select line, minimum size"
    sheet.mos("pfet_01v8", f"MP{name}a", x, y, f"{name}_m", a, "vdd", "vdd", 0.84, why)
    sheet.mos("pfet_01v8", f"MP{name}b", x, y + 80, y_net, b, f"{name}_m", "vdd", 0.84, why)
    sheet.mos("nfet_01v8", f"MN{name}a", x + 250, y, y_net, a, "vss", "vss", 0.42, why)
    sheet.mos("nfet_01v8", f"MN{name}b", x + 250, y + 80, y_net, b, "vss", "vss", 0.42, why)


def nand2(sheet, name, x, y, a, b, y_net):
    why = "static select line, minimum size"
    sheet.mos("pfet_01v8", f"MP{name}a", x, y, y_net, a, "vdd", "vdd", 0.84, why)
    sheet.mos("pfet_01v8", f"MP{name}b", x, y + 80, y_net, b, "vdd", "vdd", 0.84, why)
    sheet.mos("nfet_01v8", f"MN{name}a", x + 250, y, y_net, a, f"{name}_m", "vss", 0.42, why)
    sheet.mos("nfet_01v8", f"MN{name}b", x + 250, y + 80, f"{name}_m", b, "vss", "vss", 0.42, why)


def literal(bit, value):
    return f"code[{bit}]" if value else f"code_b{bit}"


# ----------------------------------------------------------------------------
# Tap mux
# ----------------------------------------------------------------------------

def kind(first, last, pmos_from):
    if first >= pmos_from:
        return "p"
    if last < pmos_from:
        return "n"
    return "tg"


def mux(sheet, spec, x0):
    """Tree of single-type switches; a branch that spans both types gets a transmission gate."""
    radices, pmos_from, widths, nmos = spec["radices"], spec["pmos_from"], spec["widths"], spec["nmos"]
    nodes = [f"tap{tap}" for tap in range(TAPS)]
    span = 1
    bit = 0
    for stage, radix in enumerate(radices):
        x = x0 + 1300 * stage
        bits = [bit] if radix == 2 else [bit, bit + 1]
        last_stage = stage == len(radices) - 1
        outputs = ["vth"] if last_stage else [f"node{stage}_{k}" for k in range(len(nodes) // radix)]
        sheet.text(x, -180, f"Stage {stage + 1}, radix {radix}, code bit{'s' if radix == 4 else ''} "
                            f"{' and '.join(str(b) for b in bits)}", 0.25)

        # select lines of a radix-4 stage
        kinds = {kind(child * span, child * span + span - 1, pmos_from) for child in range(len(nodes))}
        if radix == 4:
            for j in range(4):
                high = [literal(b, not (j >> i) & 1) for i, b in enumerate(bits)]
                row = -100 + 200 * j
                if "n" in kinds or "tg" in kinds:
                    nor2(sheet, f"D{stage}H{j}", x + 400, row, high[0], high[1], f"hot{stage}_{j}")
                    if "p" in kinds or "tg" in kinds:
                        inverter(sheet, f"D{stage}C{j}", x + 950, row, f"hot{stage}_{j}", f"cold{stage}_{j}",
                                 "static select line, minimum size")
                else:
                    low = [literal(b, (j >> i) & 1) for i, b in enumerate(bits)]
                    nand2(sheet, f"D{stage}C{j}", x + 400, row, low[0], low[1], f"cold{stage}_{j}")

        # switches
        for child, node in enumerate(nodes):
            parent = outputs[child // radix]
            j = child % radix
            if radix == 2:
                on_high, on_low = literal(bit, j), literal(bit, not j)
            else:
                on_high, on_low = f"hot{stage}_{j}", f"cold{stage}_{j}"
            branch = kind(child * span, child * span + span - 1, pmos_from)
            y = 800 + 200 * child * (64 // len(nodes))
            name = f"{stage + 1}_{child}"
            if branch in ("n", "tg"):
                width = widths["n"][stage]
                sheet.mos(nmos, f"MN{name}", x, y, parent, on_high, node, "vss", width,
                          f"W = {width:g} um: stage {stage + 1} share of the tree resistance")
            if branch in ("p", "tg"):
                width = widths["p"][stage]
                sheet.mos("pfet_01v8", f"MP{name}", x, y + 80, parent, on_low, node, "vdd", width,
                          f"W = {width:g} um: stage {stage + 1} share of the tree resistance")
        nodes = outputs
        span *= radix
        bit += len(bits)


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def cell(name, spec):
    centre, cut = spec["centre"], spec["cut"]
    bottom_units = round(STRING * centre) - TAPS // 2
    top_units = STRING - bottom_units - (TAPS - 1)
    switch_units = SWITCH_OHMS / (48.2 * UNIT_L / UNIT_W)
    sheet = Schematic(f"{name}.sch    Threshold DAC, generated by cells/gen/thr_dac.py")
    ports = [("ipin", "code[5:0]"), ("ipin", "en"), ("opin", "vth"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (pin_kind, net) in enumerate(ports):
        sheet.pin(pin_kind, -360, -320 + 30 * index, net)

    # string
    sheet.text(-1200, -180, "Resistor string", 0.25)
    sheet.text(-1200, -150, f"Taps at vdd / {STRING} from {bottom_units} units up, so code 32 sits at "
                            f"{centre:.3f} vdd. One unit is {UNIT_W} x {UNIT_L} um of res_generic_po, 27 ohm, "
                            f"so {STRING} units draw 0.33 mW at 1.8 V.")
    top_length = (top_units - (switch_units if cut == "top" else 0)) * UNIT_L
    bottom_length = (bottom_units - (switch_units if cut == "bottom" else 0)) * UNIT_L
    upper = "string_top" if cut == "top" else "vdd"
    lower = "string_bottom" if cut == "bottom" else "vss"
    if cut == "top":
        sheet.mos("pfet_01v8", "MS", -1100, -60, upper, "en_b", "vdd", "vdd", 40,
                  f"W = 40 um: about {SWITCH_OHMS} ohm, taken off the top resistor")
    sheet.resistor("RT", -1100, 60, upper, "tap63", top_length,
                   why=f"{top_units} units in one strip, less the cut switch where it sits on this end")
    for tap in range(TAPS - 1, 0, -1):
        sheet.resistor(f"R{tap}", -1100, 60 + 80 * (TAPS - tap), f"tap{tap}", f"tap{tap - 1}", UNIT_L,
                       why="one 5 mV step" if tap == TAPS - 1 else None)
    sheet.resistor("RB", -1100, 60 + 80 * TAPS, "tap0", lower, bottom_length,
                   why=f"{bottom_units} units in one strip, less the cut switch where it sits on this end")
    if cut == "bottom":
        sheet.mos("nfet_01v8", "MS", -1120, 180 + 80 * TAPS, lower, "en", "vss", "vss", 10,
                  f"W = 10 um: about {SWITCH_OHMS} ohm, taken off the bottom resistor")

    # enable and code inverters
    sheet.text(300, -180, "Inverters", 0.25)
    inverter(sheet, "E", 400, -100, "en", "en_b", "minimum size, static enable")
    for bit in range(6):
        inverter(sheet, f"C{bit}", 400, 100 + 180 * bit, f"code[{bit}]", f"code_b{bit}",
                 "minimum size, static code")

    # tap mux
    mux(sheet, spec, 1200)

    # output and idle precharge
    x = 1200 + 1300 * len(spec["radices"]) + 200
    vth_pf = 2e-3 * spec["vth_side"] ** 2
    share_pf = 2e-3 * spec["share_side"] ** 2
    sheet.text(x, -180, "Output and idle precharge", 0.25)
    sheet.text(x, -150, "In idle vth is held at one rail and the reserve capacitor at the other. When en rises "
                        "they share charge, which puts vth near the window centre before the string takes over.")
    sheet.capacitor("C1", x + 100, 0, "vth", spec["vth_side"],
                    f"{spec['vth_side']} um square, {vth_pf:.2f} pF: with the reserve, holds kickback from the slicer near 2 mV")
    sheet.capacitor("C2", x + 100, 200, "reserve", spec["share_side"],
                    f"{spec['share_side']} um square, {share_pf:.2f} pF: sized so the shared charge lands "
                    "on the window centre")
    if spec["share_rail"] == "vdd":
        sheet.mos("pfet_01v8", "MH", x + 100, 400, "reserve", "en", "vdd", "vdd", 0.84,
                  "small: charges the reserve in idle, and fights the share only for an inverter delay")
        share_model = spec["nmos"]
        sheet.mos(share_model, "MR", x + 100, 600, "vth", "en", "reserve", "vss", 20,
                  "W = 20 um: low enough in ohms that the reserve also absorbs kickback")
    else:
        sheet.mos("nfet_01v8", "MH", x + 100, 400, "reserve", "en_b", "vss", "vss", 0.42,
                  "small: empties the reserve in idle, and fights the share only while en_b falls")
        sheet.mos("pfet_01v8", "MR", x + 100, 600, "vth", "en_b", "reserve", "vdd", 30,
                  "W = 30 um: low enough in ohms that the reserve also absorbs kickback")
    if spec["reset"]:
        sheet.mos("nfet_01v8", "MZ", x + 100, 800, "vth", "en_b", "vss", "vss", 0.42,
                  "small: PMOS branches cannot pull vth to vss in idle, this does it slowly")
    sheet.lines.append(f'C {{devices/capa.sym}} {x + 100} 1000 0 0 {{name=Cw1 m=1 value=20f footprint=1206 '
                       'device="wire estimate"}')
    sheet.label(x + 100, 970, "vth", True)
    sheet.label(x + 100, 1030, "vss", True)
    sheet.text(x + 140, 990, "wire estimate: vth route to the slicer")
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
        print(f"{name}: {devices} MOS devices")


if __name__ == "__main__":
    main()
