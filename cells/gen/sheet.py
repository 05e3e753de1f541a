# ----------------------------------------------------------------------------
# sheet.py    Device placement and gates shared by the cell generators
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
