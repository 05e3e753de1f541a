# ----------------------------------------------------------------------------
# ck_phase.py    Generates cells/ck_phase.sch, the phase interpolator
# ----------------------------------------------------------------------------

import pathlib

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
JUNCTION = ("ad=\"'W*0.29'\" pd=\"'2*(W+0.29)'\" as=\"'W*0.29'\" ps=\"'2*(W+0.29)'\" "
            "nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" sa=0 sb=0 sd=0")
COLUMNS = 12


# ----------------------------------------------------------------------------
# Schematic sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, banner):
        self.lines = [HEADER, f"T {{{banner}}} -400 -400 0 0 0.3 0.3 {{}}"]
        self.devices = 0
        self.labels = 0
        self.slot = 0

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def pins(self, kind, nets, x):
        for row, net in enumerate(nets):
            self.labels += 1
            self.lines.append(f"C {{devices/{kind}.sym}} {x} {-300 + 20 * row} 0 0 "
                              f"{{name=p{self.labels} lab={net}}}")

    def place(self):
        x = (self.slot % COLUMNS) * 320
        y = (self.slot // COLUMNS) * 180
        self.slot += 1
        return x, y

    def mos(self, model, drain, gate, source, width, why, length=0.15):
        x, y = self.place()
        self.devices += 1
        body = "vss" if model == "nfet_01v8" else "vdd"
        top, bottom = (drain, source) if model == "nfet_01v8" else (source, drain)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{self.devices} "
                          f"L={length} W={width} nf=1 mult=1 {JUNCTION} model={model} spiceprefix=X}}")
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)
        self.lines.append(f"T {{{why}}} {x - 20} {y + 45} 0 0 0.12 0.12 {{}}")

    def wire_load(self, net, value, why):
        x, y = self.place()
        self.devices += 1
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cw{self.devices} m=1 "
                          f"value={value} footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)
        self.lines.append(f"T {{{why}}} {x - 20} {y + 45} 0 0 0.12 0.12 {{}}")

    def write(self, path):
        pathlib.Path(path).write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def inverter(sheet, a, y, wn, wp, why):
    sheet.mos("pfet_01v8", y, a, "vdd", wp, f"Wp = {wp} um: {why}")
    sheet.mos("nfet_01v8", y, a, "vss", wn, f"Wn = {wn} um: {why}")


def nand(sheet, inputs, y, wn, wp, why, tag):
    for a in inputs:
        sheet.mos("pfet_01v8", y, a, "vdd", wp, f"Wp = {wp} um: {why}")
    upper = y
    for index, a in enumerate(inputs):
        lower = "vss" if index == len(inputs) - 1 else f"{tag}_s{index}"
        sheet.mos("nfet_01v8", upper, a, lower, wn, f"Wn = {wn} um: {why}, stacked")
        upper = lower


def gate_pair(sheet, a, b, n_gate, p_gate, wn, wp, why):
    sheet.mos("nfet_01v8", b, n_gate, a, wn, f"Wn = {wn} um: {why}")
    sheet.mos("pfet_01v8", b, p_gate, a, wp, f"Wp = {wp} um: {why}")


def flop(sheet, d, clock, q, tag, reset=None):
    """Static master-slave flop on the rising clock edge, optional low reset."""
    ckb, cki = f"{tag}_ckb", f"{tag}_cki"
    m1, m2, mf = f"{tag}_m1", f"{tag}_m2", f"{tag}_mf"
    s1, s2, sf = f"{tag}_s1", f"{tag}_s2", f"{tag}_sf"
    inverter(sheet, clock, ckb, 0.42, 0.84, "local clock, one flop")
    inverter(sheet, ckb, cki, 0.42, 0.84, "local clock, one flop")
    gate_pair(sheet, d, m1, ckb, cki, 0.42, 0.42, "master input gate")
    if reset:
        nand(sheet, [m1, reset], m2, 0.64, 0.42, "master stage with reset", f"{tag}_mr")
    else:
        inverter(sheet, m1, m2, 0.42, 0.84, "master stage")
    inverter(sheet, m2, mf, 0.42, 0.42, "master keeper, minimum")
    gate_pair(sheet, mf, m1, cki, ckb, 0.42, 0.42, "master keeper gate")
    gate_pair(sheet, m2, s1, cki, ckb, 0.42, 0.42, "slave input gate")
    inverter(sheet, s1, s2, 0.42, 0.84, "slave stage")
    if reset:
        nand(sheet, [s2, reset], sf, 0.64, 0.42, "slave keeper with reset", f"{tag}_sr")
    else:
        inverter(sheet, s2, sf, 0.42, 0.42, "slave keeper, minimum")
    gate_pair(sheet, sf, s1, ckb, cki, 0.42, 0.42, "slave keeper gate")
    inverter(sheet, s1, q, 0.42, 0.84, "flop output, one gate load")


def tristate(sheet, a, y, enable, disable, tag, scale=1):
    length = round(LEG_L / scale, 2)
    why = "weak leg, sets the mixing time" if scale == 1 else "length trimmed for even steps"
    sheet.mos("pfet_01v8", f"{tag}_p", disable, "vdd", 1, "Wp = 1 um: leg enable, wide so the input sets the current")
    sheet.mos("pfet_01v8", y, a, f"{tag}_p", LEG_WP, f"Wp = {LEG_WP} um, L = {length} um: {why}", length=length)
    sheet.mos("nfet_01v8", y, a, f"{tag}_n", LEG_WN, f"Wn = {LEG_WN} um, L = {length} um: {why}", length=length)
    sheet.mos("nfet_01v8", f"{tag}_n", enable, "vss", 0.5, "Wn = 0.5 um: leg enable, wide so the input sets the current")


def squarer(sheet, a, y):
    # Same geometry as a leg, so its threshold follows the mixing node's mid level
    sheet.mos("pfet_01v8", y, a, "vdd", LEG_WP, f"Wp = {LEG_WP} um, L = {LEG_L} um: threshold matches the legs",
              length=LEG_L)
    sheet.mos("nfet_01v8", y, a, "vss", LEG_WN, f"Wn = {LEG_WN} um, L = {LEG_L} um: threshold matches the legs",
              length=LEG_L)


def mim(sheet, net, side, why):
    x, y = sheet.place()
    sheet.devices += 1
    sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{sheet.devices} "
                       f"model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
    sheet.label(x, y - 30, net, 1)
    sheet.label(x, y + 30, "vss", 1)
    sheet.lines.append(f"T {{{why}}} {x - 20} {y + 45} 0 0 0.12 0.12 {{}}")


# ----------------------------------------------------------------------------
# ck_phase
# ----------------------------------------------------------------------------

INPUTS = ["ck0", "ck90", "ck180", "ck270"]
OUTPUTS = ["p0", "p90", "p180", "p270"]
LEG_WN = 0.42
LEG_WP = 2.2
LEG_L = 0.5
CROSS_WN = 0.42
CROSS_L = 0.15
MIX_SIDE = 5
LEG0_SCALE = 0.6


def build():
    sheet = Sheet("ck_phase.sch    Phase interpolator, generated by gen/ck_phase.py")
    sheet.pins("ipin", [*INPUTS, "sel[1:0]"], -600)
    sheet.pins("opin", OUTPUTS, -400)
    sheet.pins("iopin", ["vdd", "vss"], -200)

    # phase buffers
    for phase in INPUTS:
        inverter(sheet, phase, f"{phase}b", 1, 2, "drives eight mixing legs")
        sheet.wire_load(f"{phase}b", "5f", "wire estimate, phase to two mixers")

    # select decoder, steps of one leg out of four
    nand(sheet, ["sel[1]", "sel[0]"], "t3b", 0.42, 0.42, "static decoder", "t3")
    inverter(sheet, "t3b", "t3", 0.42, 0.84, "static decoder")
    inverter(sheet, "sel[1]", "t2b", 0.42, 0.84, "static decoder")
    inverter(sheet, "t2b", "t2", 0.42, 0.84, "static decoder")
    inverter(sheet, "sel[1]", "s1b", 0.42, 0.84, "static decoder")
    inverter(sheet, "sel[0]", "s0b", 0.42, 0.84, "static decoder")
    nand(sheet, ["s1b", "s0b"], "t1", 0.42, 0.42, "static decoder", "t1")
    inverter(sheet, "t1", "t1b", 0.42, 0.84, "static decoder")

    # mixers
    # Each output mixes its own phase with the next one through four legs. The legs
    # are weak and the node carries a MIM load, so the node swings slowly compared
    # with the 500 ps between the two phases and the crossing moves in even steps.
    steps = [("vss", "vdd"), ("t1", "t1b"), ("t2", "t2b"), ("t3", "t3b")]
    for index, output in enumerate(OUTPUTS):
        early = f"{INPUTS[index]}b"
        late = f"{INPUTS[(index + 1) % 4]}b"
        mix = f"{output}_mix"
        for leg, (step, step_b) in enumerate(steps):
            tristate(sheet, early, mix, step_b, step, f"{output}_a{leg}", LEG0_SCALE if leg == 0 else 1)
            tristate(sheet, late, mix, step, step_b, f"{output}_b{leg}")
        mim(sheet, mix, MIX_SIDE, f"{MIX_SIDE} x {MIX_SIDE} um MIM: mixing node load")
        squarer(sheet, mix, f"{output}_sq")
        inverter(sheet, f"{output}_sq", f"{output}_al", 0.42, 0.84, "sharpens the squarer output")
        inverter(sheet, f"{output}_al", f"{output}_b", 0.5, 1, "output stage, fan-out of four")
        inverter(sheet, f"{output}_b", output, 1, 2, "drives two mux4q phase inputs")

    # duty-cycle aligners
    if CROSS_WN:
        for first, second in (("p0", "p180"), ("p90", "p270"), ("p180", "p0"), ("p270", "p90")):
            sheet.mos("pfet_01v8", f"{second}_al", f"{first}_al", "vdd", 2 * CROSS_WN,
                      f"Wp = {2 * CROSS_WN} um, L = {CROSS_L} um: weak cross-coupled aligner", length=CROSS_L)
            sheet.mos("nfet_01v8", f"{second}_al", f"{first}_al", "vss", CROSS_WN,
                      f"Wn = {CROSS_WN} um, L = {CROSS_L} um: weak cross-coupled aligner", length=CROSS_L)

    return sheet


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    build().write(here.parent / "ck_phase.sch")
