#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# predrv.py    Generator of the predrv schematic
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import drv_out  # noqa: E402

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

W_MIN             = 0.42
INPUT_WN          = 2.0
INPUT_WP          = 4.0
STATIC_WN         = 0.42
STATIC_WP         = 0.84
CIN_PER_UM        = 1.1         # fF of switched gate charge per um of device width
P_RATIO           = 2.5
STACK             = 2.0         # series device over its inverter equivalent
SEGMENT_WIRE      = 10          # fF, data net across the six legs of a segment
TRIM_WIRE         = 5           # fF, data net across three trim legs
INPUT_WIRE        = 10          # fF, 50 um of metal 2 from therm_enc, matched on all five inputs

# Last stage of the legs
FANOUT_LEG        = {"pu": 1.8, "pd": 1.6, "base_pu": 1.8, "base_pd": 1.6, "trim_pd": 1.3}
LEG_STACK         = {"pu": 1.1, "pd": 1.5}  # data device on a shared foot or head
PD_N              = 1.3         # data NMOS of a pull-down leg gate over its equivalent

# Shared static devices are twice the sum of the devices they serve, so that a
# leg's delay moves by at most 14 ps (ss) between one and three segments switching.
SHARE             = 2.0

# Segment chain
BUFFER_P          = (2.0, 3.0)  # P ratios of the two buffers
EN_STACK          = 1.5         # data PMOS of the up enable gate on its shared head
DN_GATE           = (1.4, 3.2)  # NMOS and PMOS of the down enable gate over its equivalent
GATE_WEIGHT       = {"up": 1.25, "dn": 0.85}

# Trim chain, slower than the segment chain so that the trim legs switch with it
TRIM_FANOUT       = 3.3
TRIM_WEIGHT       = {"up": 0.9, "dn": 2.5}
TRIM_GATE_FANOUT  = 1.5         # gate ahead of the last inverter of a lowering leg
TRIM_SKEW         = {"enable": (1.15, 1.65), "buffer": (1.0, 2.85), "select": (1.2, 2.0),
                     "raise": (1.8, 2.75), "gate": (1.8, 2.75)}   # NMOS and PMOS over the equivalent Wn

TRIMS = ["trim1", "trim2"]
MIDS  = {"trim1": "mid1", "trim2": "mid2"}


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.pins = {}
        self.x = 0
        self.y = 0

    def add(self, line):
        self.lines.append(line)

    def row(self, title):
        # Each group starts a new row of the sheet under its own title.
        self.y += 400
        self.x = 0
        self.add(drv_out.text(title, -200, self.y - 160, 0.25))

    def slot(self):
        x, y = self.x, self.y
        self.x += 500
        if self.x >= 12000:
            self.x = 0
            self.y += 300
        return x, y

    def label(self, x, y, net, right=False):
        # Labels that land on one point join their nets in xschem.
        if self.pins.setdefault((x, y), net) != net:
            raise ValueError(f"{net} and {self.pins[(x, y)]} meet at {x} {y}")
        self.labels += 1
        self.add(drv_out.label(x, y, net, self.labels, right))

    def mos(self, name, pmos, gate, drain, source, width, reason):
        x, y = self.slot()
        bulk = "vdd" if pmos else "vss"
        width, mult = drv_out.split_width(round(max(W_MIN, width), 2))
        model = "pfet_01v8" if pmos else "nfet_01v8"
        self.add(drv_out.mos_line(name, model, x, y, width, drv_out.fingers(width), mult))
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, bulk, True)
        self.add(drv_out.text(reason, x + 40, y - 10))

    def wire(self, net, value):
        x, y = self.slot()
        self.add(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cw_{net} m=1 value={value}f "
                 f"footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.add(drv_out.text(f"wire estimate, {value} fF", x + 20, y - 10))

    def inv(self, name, inp, out, wn, wp, reason):
        self.mos(f"MP{name}", True, inp, out, "vdd", wp, reason)
        self.mos(f"MN{name}", False, inp, out, "vss", wn, reason)

    def nor(self, name, data, statics, out, wn, wp, reason):
        # Data PMOS next to the output; static NMOS only hold the output low.
        chain = [out] + [f"{name.lower()}_s{k}" for k in range(1, len(statics) + 1)] + ["vdd"]
        for k, net in enumerate([data] + statics):
            self.mos(f"MP{name}_{k}", True, net, chain[k], chain[k + 1], wp, reason)
        self.mos(f"MN{name}_0", False, data, out, "vss", wn, reason)
        for k, net in enumerate(statics, 1):
            self.mos(f"MN{name}_{k}", False, net, out, "vss", STATIC_WN, "static, holds the output low")

    def nand(self, name, data, statics, out, wn, wp, reason):
        chain = [out] + [f"{name.lower()}_s{k}" for k in range(1, len(statics) + 1)] + ["vss"]
        for k, net in enumerate([data] + statics):
            self.mos(f"MN{name}_{k}", False, net, chain[k], chain[k + 1], wn, reason)
        self.mos(f"MP{name}_0", True, data, out, "vdd", wp, reason)
        for k, net in enumerate(statics, 1):
            self.mos(f"MP{name}_{k}", True, net, out, "vdd", STATIC_WP, "static, holds the output high")


# ----------------------------------------------------------------------------
# Leg stages
# ----------------------------------------------------------------------------

def equivalent_wn(load_ff, fanout):
    return max(W_MIN, load_ff / fanout / CIN_PER_UM / (1 + P_RATIO))


def leg_stage(leg):
    """Kind of the last stage of one leg, its inverter-equivalent Wn and its data input in fF."""
    load = drv_out.gate_load_ff(leg["side"], leg["bit"])
    index = leg["bit"] % 6
    if leg["group"] in drv_out.SEGMENTS and index == drv_out.CODE_BITS:
        wn = equivalent_wn(load, FANOUT_LEG["base_" + leg["side"]])
        return "base", load, wn, (1 + P_RATIO) * wn * CIN_PER_UM
    if leg["group"] in TRIMS and leg["side"] == "pd":
        wn = equivalent_wn(load, FANOUT_LEG["trim_pd"])
        first = equivalent_wn((1 + P_RATIO) * wn * CIN_PER_UM, TRIM_GATE_FANOUT)
        return "and", load, wn, sum(TRIM_SKEW["gate"]) * first * CIN_PER_UM
    wn = equivalent_wn(load, FANOUT_LEG[leg["side"]])
    if leg["side"] == "pu":
        if leg["group"] in drv_out.SEGMENTS:
            return "nand", load, wn, (LEG_STACK["pu"] + P_RATIO) * wn * CIN_PER_UM
        return "nand", load, wn, sum(TRIM_SKEW["raise"]) * wn * CIN_PER_UM
    return "nor", load, wn, (PD_N + LEG_STACK["pd"] * P_RATIO) * wn * CIN_PER_UM


def data_net(leg):
    return f"{leg['group']}_{'up' if leg['side'] == 'pu' else 'dn'}"


def net_load(net):
    wire = SEGMENT_WIRE if net[0] in "abc" else TRIM_WIRE
    return wire + sum(leg_stage(leg)[3] for leg in drv_out.legs() if data_net(leg) == net)


def data_gate(net):
    """Logical effort of the gate that drives one data net."""
    if net[0] in "abc":
        return sum(DN_GATE) / (1 + P_RATIO) if net.endswith("dn") else (1 + EN_STACK * P_RATIO) / (1 + P_RATIO)
    return (1 + STACK * P_RATIO) / (1 + P_RATIO)


def input_cin():
    return (INPUT_WN + INPUT_WP) * CIN_PER_UM


def segment_fanout(segment):
    """Equal fanout of the four stages ahead of the leg gates."""
    effort = sum(net_load(f"{segment}_{side}") * data_gate(f"{segment}_{side}") * GATE_WEIGHT[side]
                 for side in ("up", "dn"))
    return (effort / input_cin()) ** 0.25


def trim_input_fanout(trim):
    """Fanout of the trim input inverter when the later stages take TRIM_FANOUT."""
    effort = sum(net_load(f"{trim}_{side}") * data_gate(f"{trim}_{side}") * TRIM_WEIGHT[side]
                 for side in ("up", "dn"))
    return effort * (1 + STACK * P_RATIO) / (1 + P_RATIO) / TRIM_FANOUT ** 3 / input_cin()


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic():
    sheet = Sheet()
    sheet.add("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
    sheet.add(drv_out.text("predrv.sch    Gated leg pre-drivers, generated by predrv.py", -200, -1000, 0.3))

    # Ports
    ports = [("ipin", n) for n in ("a", "b", "c", "mid1", "mid2", "en", "zpu[4:0]", "zpd[4:0]",
                                    "trim1[3:0]", "trim2[3:0]")]
    ports += [("opin", "pg[23:0]"), ("opin", "ng[23:0]"), ("iopin", "vdd"), ("iopin", "vss")]
    for n, (sym, net) in enumerate(ports):
        sheet.add(f"C {{devices/{sym}.sym}} -200 {-900 + 30 * n} 0 0 {{name=p{n + 1} lab={net}}}")
    sheet.add(drv_out.text("Gates that serve the three segments or the two trims alike share their series static device.",
                           400, -900, 0.2))
    sheet.add(drv_out.text("en gates the data nets, so base legs need no static device.", 400, -870, 0.2))
    sheet.add(drv_out.text("Lowering trim legs need an even number of stages, so they take one more than the raising ones.",
                           400, -840, 0.2))
    sheet.add(drv_out.text("Gate bits 6s+i serve segment s (a, b, c), i = 0..4 code bit i, i = 5 the base leg. "
                           "Bits 18..20 are trim1 magnitude bits 0..2, bits 21..23 trim2.", 400, -810, 0.2))

    legs = drv_out.legs()

    # Statics
    sheet.row("Static enables and codes")
    static = "static, minimum size"
    sheet.inv("EN", "en", "en_n", STATIC_WN, STATIC_WP, static)
    sheet.inv("EN_ON", "en_n", "en_on", STATIC_WN, STATIC_WP, static)
    for i in range(drv_out.CODE_BITS):
        sheet.inv(f"ZPD{i}", f"zpd[{i}]", f"zpd_n{i}", STATIC_WN, STATIC_WP, static)
    for trim in TRIMS:
        sheet.inv(f"{trim.upper()}_SIGN", f"{trim}[3]", f"{trim}_lower", STATIC_WN, STATIC_WP, static)

    # Segment data nets
    head = foot = 0.0
    for segment in drv_out.SEGMENTS:
        sheet.row(f"Segment {segment} data")
        nets = [f"{segment}_up", f"{segment}_dn"]
        fanout = segment_fanout(segment)
        why = f"buffer, fanout {fanout:.2f}"
        sheet.inv(f"IN_{segment}", segment, f"{segment}_s1", INPUT_WN, INPUT_WP, f"input stage, fanout {fanout:.2f}")
        second = input_cin() * fanout / CIN_PER_UM / (1 + BUFFER_P[0])
        sheet.inv(f"BUF1_{segment}", f"{segment}_s1", f"{segment}_s2", second, BUFFER_P[0] * second, why)
        third = input_cin() * fanout ** 2 / CIN_PER_UM / (1 + BUFFER_P[1])
        sheet.inv(f"BUF2_{segment}", f"{segment}_s2", f"{segment}_n", third, BUFFER_P[1] * third, why)
        up, dn = (net_load(net) * GATE_WEIGHT[net[-2:]] / fanout / CIN_PER_UM / (1 + P_RATIO) for net in nets)
        why = f"enable gate, fanout {fanout:.2f} into {net_load(nets[0]):.0f} fF"
        sheet.mos(f"MPUP_{segment}", True, f"{segment}_n", f"{segment}_up", "en_head", EN_STACK * P_RATIO * up,
                  f"{why}, on the shared head")
        sheet.mos(f"MNUP_{segment}", False, f"{segment}_n", f"{segment}_up", "vss", up, why)
        sheet.mos(f"MNUPH_{segment}", False, "en_n", f"{segment}_up", "vss", STATIC_WN, "static, holds the net low")
        why = f"enable gate, fanout {fanout:.2f} into {net_load(nets[1]):.0f} fF"
        sheet.mos(f"MNDN_{segment}", False, f"{segment}_n", f"{segment}_dn", "en_foot", DN_GATE[0] * dn,
                  f"{why}, on the shared foot")
        sheet.mos(f"MPDN_{segment}", True, f"{segment}_n", f"{segment}_dn", "vdd", DN_GATE[1] * dn, why)
        sheet.mos(f"MPDNH_{segment}", True, "en_on", f"{segment}_dn", "vdd", STATIC_WP, "static, holds the net high")
        head += SHARE * EN_STACK * P_RATIO * up
        foot += SHARE * DN_GATE[0] * dn
        for net in nets:
            sheet.wire(net, SEGMENT_WIRE)

    sheet.row("Shared enable devices")
    sheet.mos("MPENHEAD", True, "en_n", "en_head", "vdd", head, "static head of the three segment up gates")
    sheet.mos("MNENFOOT", False, "en_on", "en_foot", "vss", foot, "static foot of the three segment down gates")

    # Trim data nets
    trim_head = 0.0
    for trim in TRIMS:
        sheet.row(f"{trim} data")
        mid = MIDS[trim]
        nets = [f"{trim}_up", f"{trim}_dn"]
        fanout = TRIM_FANOUT
        why = f"fanout {fanout:.2f}"
        sheet.inv(f"IN_{mid}", mid, f"{mid}_s1", INPUT_WN, INPUT_WP, f"input stage, fanout {trim_input_fanout(trim):.2f}")
        up, dn = (net_load(net) * TRIM_WEIGHT[net[-2:]] / fanout / CIN_PER_UM / (1 + P_RATIO) for net in nets)
        third = (1 + STACK * P_RATIO) * (up + dn) / fanout / (1 + P_RATIO)
        second = third / fanout
        n, p = TRIM_SKEW["enable"]
        sheet.mos(f"MPEN_{mid}", True, f"{mid}_s1", f"{mid}_s2", "trim_head", p * P_RATIO * second,
                  f"enable gate, {why}, on the shared head")
        sheet.mos(f"MNEN_{mid}", False, f"{mid}_s1", f"{mid}_s2", "vss", n * second, f"enable gate, {why}")
        sheet.mos(f"MNENH_{mid}", False, "en_n", f"{mid}_s2", "vss", STATIC_WN, "static, holds the net low")
        trim_head += SHARE * p * P_RATIO * second
        n, p = TRIM_SKEW["buffer"]
        sheet.inv(f"BUF_{mid}", f"{mid}_s2", f"{mid}_n", n * third, p * third, f"buffer, {why}")
        n, p = TRIM_SKEW["select"]
        sheet.nor(f"UP_{trim}", f"{mid}_n", [f"{trim}_lower"], f"{trim}_up", n * up, p * P_RATIO * up,
                  f"raising select, {why} into {net_load(nets[0]):.0f} fF")
        sheet.nor(f"DN_{trim}", f"{mid}_n", [f"{trim}[3]"], f"{trim}_dn", n * dn, p * P_RATIO * dn,
                  f"lowering select, {why} into {net_load(nets[1]):.0f} fF")
        for net in nets:
            sheet.wire(net, TRIM_WIRE)

    sheet.mos("MPTRIMHEAD", True, "en_n", "trim_head", "vdd", trim_head, "static head of the two trim enable gates")

    # Shared static devices of the code legs
    sheet.row("Shared static devices of the code legs")
    for i in range(drv_out.CODE_BITS):
        pull_up = [leg for leg in legs if leg["group"] in drv_out.SEGMENTS and leg["bit"] % 6 == i]
        foot = SHARE * sum(STACK * leg_stage(leg)[2] for leg in pull_up if leg["side"] == "pu")
        top = SHARE * sum(STACK * P_RATIO * leg_stage(leg)[2] for leg in pull_up if leg["side"] == "pd")
        sheet.mos(f"MNFOOT{i}", False, f"zpu[{i}]", f"foot{i}", "vss", foot,
                  f"static foot of the three bit {i} pull-up legs")
        sheet.mos(f"MPHEAD{i}", True, f"zpd_n{i}", f"head{i}", "vdd", top,
                  f"static head of the three bit {i} pull-down legs")

    # Leg stages
    for segment in drv_out.SEGMENTS + TRIMS:
        sheet.row(f"Legs of {segment}")
        for leg in [leg for leg in legs if leg["group"] == segment]:
            kind, load, wn, _ = leg_stage(leg)
            bit = leg["bit"]
            tag = f"{leg['side'].upper()}{bit}"
            pull_up = leg["side"] == "pu"
            out = f"pg[{bit}]" if pull_up else f"ng[{bit}]"
            data = data_net(leg)
            index = bit % 6
            fanout = FANOUT_LEG["base_" + leg["side"] if kind == "base" else "trim_pd" if kind == "and" else leg["side"]]
            why = f"fanout {fanout:g} into {load:.0f} fF"
            if kind == "base":
                sheet.inv(f"L{tag}", data, out, wn, P_RATIO * wn, why)
            elif kind == "nand" and segment in drv_out.SEGMENTS:
                sheet.mos(f"MPL{tag}", True, data, out, "vdd", P_RATIO * wn, why)
                sheet.mos(f"MNL{tag}", False, data, out, f"foot{index}", LEG_STACK["pu"] * wn,
                          f"{why}, on the shared foot")
                sheet.mos(f"MPH{tag}", True, f"zpu[{index}]", out, "vdd", W_MIN, "static, holds the gate high")
            elif kind == "nor":
                sheet.mos(f"MNL{tag}", False, data, out, "vss", PD_N * wn, why)
                sheet.mos(f"MPL{tag}", True, data, out, f"head{index}", LEG_STACK["pd"] * P_RATIO * wn,
                          f"{why}, on the shared head")
                sheet.mos(f"MNH{tag}", False, f"zpd_n{index}", out, "vss", W_MIN, "static, holds the gate low")
            elif kind == "nand":
                j = bit - 18 - 3 * TRIMS.index(segment)
                n, p = TRIM_SKEW["raise"]
                sheet.nand(f"L{tag}", data, [f"{segment}[{j}]"], out, n * wn, p * wn, why)
            else:
                j = bit - 18 - 3 * TRIMS.index(segment)
                first = equivalent_wn((1 + P_RATIO) * wn * CIN_PER_UM, TRIM_GATE_FANOUT)
                n, p = TRIM_SKEW["gate"]
                sheet.nand(f"G{tag}", data, [f"{segment}[{j}]"], f"{segment}_gate{j}", n * first, p * first,
                           f"trim gate, fanout {TRIM_GATE_FANOUT:g}")
                sheet.inv(f"L{tag}", f"{segment}_gate{j}", out, wn, P_RATIO * wn, why)

    # Input wires
    sheet.row("Input wire estimates")
    for net in ("a", "b", "c", "mid1", "mid2"):
        sheet.wire(net, INPUT_WIRE)
    sheet.add(drv_out.text("Inputs from therm_enc run 50 um at 0.2 fF/um, matched so that a, b and c keep their skew. "
                           "The run is short against the encoder's drive, so it carries no resistance.",
                           3000, sheet.y - 160, 0.2))
    return sheet


if __name__ == "__main__":
    sheet = schematic()
    target = pathlib.Path(__file__).resolve().parents[1] / "predrv.sch"
    target.write_text("\n".join(sheet.lines) + "\n")
