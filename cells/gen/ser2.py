# ----------------------------------------------------------------------------
# ser2.py    Generates cells/ser2.sch, the 2:1 flop stage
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


# ----------------------------------------------------------------------------
# Replica of one ck_phase mixer
# ----------------------------------------------------------------------------

LEG_WN = 0.42
LEG_WP = 2.2
LEG_L = 0.5
LEG0_L = 0.83
MIX_SIDE = 5


def tristate(sheet, a, y, enable, disable, tag, length=LEG_L):
    sheet.mos("pfet_01v8", f"{tag}_p", disable, "vdd", 1, "Wp = 1 um: copy of a ck_phase leg enable")
    sheet.mos("pfet_01v8", y, a, f"{tag}_p", LEG_WP, f"Wp = {LEG_WP} um, L = {length} um: copy of a ck_phase leg",
              length=length)
    sheet.mos("nfet_01v8", y, a, f"{tag}_n", LEG_WN, f"Wn = {LEG_WN} um, L = {length} um: copy of a ck_phase leg",
              length=length)
    sheet.mos("nfet_01v8", f"{tag}_n", enable, "vss", 0.5, "Wn = 0.5 um: copy of a ck_phase leg enable")


def replica(sheet, clock, out):
    inverter(sheet, clock, "rep_in", 1, 2, "copy of the ck_phase input buffer")
    sheet.wire_load("rep_in", "5f", "wire estimate, copy of the ck_phase phase route")
    for leg in range(4):
        tristate(sheet, "rep_in", "rep_mix", "vdd", "vss", f"rep_a{leg}", LEG0_L if leg == 0 else LEG_L)
        tristate(sheet, "rep_in", "rep_mix", "vss", "vdd", f"rep_b{leg}")
    x, y = sheet.place()
    sheet.devices += 1
    sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{sheet.devices} "
                       f"model=cap_mim_m3_1 W={MIX_SIDE} L={MIX_SIDE} MF=1 spiceprefix=X}}")
    sheet.label(x, y - 30, "rep_mix", 1)
    sheet.label(x, y + 30, "vss", 1)
    sheet.lines.append(f"T {{{MIX_SIDE} x {MIX_SIDE} um MIM: copy of the mixing node load}} {x - 20} {y + 45} 0 0 0.12 0.12 {{}}")
    sheet.mos("pfet_01v8", "rep_sq", "rep_mix", "vdd", LEG_WP, f"Wp = {LEG_WP} um, L = {LEG_L} um: copy of the squarer",
              length=LEG_L)
    sheet.mos("nfet_01v8", "rep_sq", "rep_mix", "vss", LEG_WN, f"Wn = {LEG_WN} um, L = {LEG_L} um: copy of the squarer",
              length=LEG_L)
    inverter(sheet, "rep_sq", "rep_al", 0.42, 0.84, "copy of the ck_phase output chain")
    inverter(sheet, "rep_al", out, 0.5, 1, "copy of the ck_phase output chain")


# ----------------------------------------------------------------------------
# ser2
# ----------------------------------------------------------------------------

def build():
    sheet = Sheet("ser2.sch    2:1 flop stage of the serialiser, generated by gen/ser2.py")
    sheet.pins("ipin", ["d[7:0]", "clk250", "ck0"], -600)
    sheet.pins("opin", ["q[3:0]"], -400)
    sheet.pins("iopin", ["vdd", "vss"], -200)

    # clock buffers
    inverter(sheet, "clk250", "c250b", 0.5, 1, "input buffer, one gate on the clk250 net")
    inverter(sheet, "c250b", "c250", 1, 2, "drives eight flop clocks and two selects")
    sheet.wire_load("c250", "8f", "wire estimate, clk250 spine over eight flops")
    inverter(sheet, "ck0", "ck0b", 0.84, 1.68, "input buffer, drives the replica and two inverters")
    inverter(sheet, "ck0b", "ckr", 0.84, 1.68, "drives four rising-edge flops")
    inverter(sheet, "ck0b", "ckd", 0.5, 1, "drives one inverter")
    inverter(sheet, "ckd", "ckf", 0.84, 1.68, "drives five falling-edge flops")
    sheet.wire_load("ckr", "5f", "wire estimate, ck0 spine over four flops")
    sheet.wire_load("ckf", "5f", "wire estimate, ck0 spine over five flops")

    # delayed clocks for the output flops
    # The outputs are launched from a copy of the ck_phase mixer, so they follow the
    # mux4q windows over process, supply and temperature.
    replica(sheet, "ck0b", "late")
    inverter(sheet, "late", "ckfl", 1, 2, "copy of the ck_phase output stage, two flops")
    inverter(sheet, "ckfl", "ckrl", 0.84, 1.68, "drives two rising-edge output flops")

    # word register
    for bit in range(8):
        flop(sheet, f"d[{bit}]", "c250", f"w{bit}", f"w{bit}")

    # select for q1 and q2, clk250 seen at the falling ck0 edge
    flop(sheet, "c250", "ckf", "first", "sel")
    inverter(sheet, "first", "firstb", 0.42, 0.84, "select, four pass gates")

    # 2:1 selection
    # q1 and q2 load on the rising ck0 edge one period after clk250 rises, q0 and q3 on
    # the falling edges either side of it, so each output changes outside its window.
    rising = {1, 2}
    selects = {0: ("c250", "c250b"), 1: ("first", "firstb"), 2: ("first", "firstb"), 3: ("c250b", "c250")}
    for bit in range(4):
        clock = "ckr" if bit in rising else "ckf"
        load, shift = selects[bit]
        flop(sheet, f"w{bit + 4}", clock, f"r{bit}", f"r{bit}")
        gate_pair(sheet, f"w{bit}", f"x{bit}", load, shift, 0.42, 0.42, "load gate of the 2:1 select")
        gate_pair(sheet, f"r{bit}", f"x{bit}", shift, load, 0.42, 0.42, "shift gate of the 2:1 select")
        flop(sheet, f"x{bit}", clock, f"y{bit}", f"y{bit}")

    # retiming on the delayed clocks
    for bit in range(4):
        clock = "ckrl" if bit in rising else "ckfl"
        flop(sheet, f"y{bit}", clock, f"q[{bit}]", f"q{bit}")

    return sheet


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    build().write(here.parent / "ser2.sch")
