#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drv_out.py    Generator of the drv_out schematic
# ----------------------------------------------------------------------------

import math
import pathlib

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

SEGMENT_OHM   = 150.0
UNIT          = 0.0225      # weight-1 leg, fraction of a segment conductance
BASE          = 0.642       # fixed leg, fraction of a segment conductance
CODE_BITS     = 5
POLY_WIDTH    = 0.45
TRIM_WIDTH    = 0.35
SHEET_OHM     = 48.2
POLY_DW       = 0.056       # kit width loss of res_generic_po
FINGER_MAX    = 5.0
LENGTH        = 0.15
GATE_WIRE_FF  = 10
PAD_WIRE_FF   = 30

# Poly to substrate over field oxide, the kit's extraction coefficients
POLY_AREA_AF  = 106.13      # aF/um2
POLY_EDGE_AF  = 55.27       # aF/um of edge

# Poly share and on-resistance times width at the leg's own drain voltage (tt)
POLY_SHARE = {"pu": 0.74, "pd": 0.88}
RON_WIDTH  = {"pu": 4350.0, "pd": 1040.0}

# Narrow poly spreads further from ss to ff, so the base legs conduct this many
# code steps more to keep the 50 ohm codes of ss and ff inside the range.  Only
# their poly is shortened, and the switches keep the size the pre-driver serves.
BASE_SHIFT = {"pu": 1, "pd": 2}

# Weight-1 trim leg resistance, set for 3 mV a step at the far end.  The leg
# sees VDD minus the level (pull-up) or the level itself (pull-down), so the
# four trim sets differ.
TRIM_OHM = {("trim1", "pu"): 8750.0, ("trim1", "pd"): 6250.0,
            ("trim2", "pu"): 6250.0, ("trim2", "pd"): 8750.0}
TRIM_SHARE = 0.80

SEGMENTS = ["a", "b", "c"]
GATE_BITS = 24


def poly_length(ohm, width, mult=1):
    return ohm * mult * (width - POLY_DW) / SHEET_OHM


def poly_cap_ff(leg):
    """Capacitance of one leg's poly to substrate in fF, all parallel copies."""
    width, length = leg["res_w"], leg["res_l"]
    one = POLY_AREA_AF * width * length + POLY_EDGE_AF * 2 * (width + length)
    return leg["res_mult"] * one / 1000


def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX - 1e-9))


def split_width(width, mult=1):
    """Width and multiplier that keep a device out of the 5 to 7 um bin."""
    # The kit's 5 to 7 um bins misbehave at ff and -40 C (the nfet fails its
    # parameter check, the pfet runs weak), so such a device is split in two.
    if 5.0 <= width < 7.0:
        return round(width / 2, 2), 2 * mult
    return width, mult


def legs():
    """Every leg as a dict of gate bit, side, group, sizes and nominal resistance."""
    table = []
    for s, segment in enumerate(SEGMENTS):
        for i in range(CODE_BITS + 1):
            weight = 2 ** i if i < CODE_BITS else BASE / UNIT
            for side in ("pu", "pd"):
                leg_ohm = SEGMENT_OHM / (UNIT * weight)
                fet_ohm = (1 - POLY_SHARE[side]) * leg_ohm
                if i == CODE_BITS:
                    leg_ohm = SEGMENT_OHM / (BASE + BASE_SHIFT[side] * UNIT)
                poly_ohm = leg_ohm - fet_ohm
                mult = max(1, round(weight / 4)) if i >= 2 else 1
                fet_mult = 2 ** i if i < CODE_BITS else 1
                fet_w = RON_WIDTH[side] / fet_ohm / fet_mult
                name = f"{segment}_{'base' if i == CODE_BITS else 'w%d' % 2 ** i}"
                code = "base" if i == CODE_BITS else f"{'zpu' if side == 'pu' else 'zpd'}[{i}]"
                table.append(dict(
                    bit=6 * s + i, side=side, group=segment, name=name,
                    fet_w=round(fet_w, 2), fet_mult=fet_mult,
                    res_w=POLY_WIDTH, res_mult=mult,
                    res_l=round(poly_length(poly_ohm, POLY_WIDTH, mult), 2),
                    leg_ohm=leg_ohm, share=poly_ohm / leg_ohm, code=code))
    for t, trim in enumerate(("trim1", "trim2")):
        for j in range(3):
            for side in ("pu", "pd"):
                leg_ohm = TRIM_OHM[(trim, side)] / 2 ** j
                poly_ohm = TRIM_SHARE * leg_ohm
                table.append(dict(
                    bit=18 + 3 * t + j, side=side, group=trim, name=f"{trim}_w{2 ** j}",
                    fet_w=max(0.42, round(RON_WIDTH[side] / (leg_ohm - poly_ohm), 2)), fet_mult=1,
                    res_w=TRIM_WIDTH, res_mult=1,
                    res_l=round(poly_length(poly_ohm, TRIM_WIDTH), 2),
                    leg_ohm=leg_ohm, share=TRIM_SHARE, code=f"{trim}[{j}]"))
    return table


def gate_load_ff(side, bit):
    """Gate capacitance of one gate bit in fF, for the pre-driver sizing."""
    per_um = {"pu": 0.95, "pd": 1.23}[side]
    width = sum(leg["fet_w"] * leg["fet_mult"] for leg in legs() if leg["side"] == side and leg["bit"] == bit)
    return per_um * width + GATE_WIRE_FF


# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

def mos_line(name, model, x, y, width, nf, mult=1, length=LENGTH):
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


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             text("drv_out.sch    SST output legs, generated by drv_out.py", -400, -900, 0.3)]
    count = 0

    # Ports
    for n, (sym, net) in enumerate([("ipin", f"pg[{GATE_BITS - 1}:0]"), ("ipin", f"ng[{GATE_BITS - 1}:0]"),
                                    ("iopin", "pad"), ("iopin", "vdd"), ("iopin", "vss")]):
        lines.append(f"C {{devices/{sym}.sym}} -400 {-800 + 30 * n} 0 0 {{name=p{n + 1} lab={net}}}")

    # Legs
    for n, leg in enumerate(legs()):
        x = 260 * (n // 2)
        pull_up = leg["side"] == "pu"
        y = -400 if pull_up else 200
        rail = "vdd" if pull_up else "vss"
        gate = f"{'pg' if pull_up else 'ng'}[{leg['bit']}]"
        node = f"{leg['side']}_{leg['name']}"
        model = "pfet_01v8" if pull_up else "nfet_01v8"
        mos = f"M{leg['side'].upper()}_{leg['name']}"
        width, mult = split_width(leg["fet_w"], leg["fet_mult"])
        lines.append(mos_line(mos, model, x, y, width, fingers(width), mult))
        top, bottom = (rail, node) if pull_up else (node, rail)
        for dx, dy, net, right in ((-20, 0, gate, False), (20, -30, top, True),
                                   (20, 30, bottom, True), (20, 0, rail, True)):
            count += 1
            lines.append(label(x + dx, y + dy, net, count, right))
        ry = y + 150 if pull_up else y - 150
        lines.append(f"C {{sky130_fd_pr/res_generic_po.sym}} {x + 20} {ry} 0 0 {{name=R{leg['side'].upper()}_{leg['name']} "
                     f"W={leg['res_w']} L={leg['res_l']} model=res_generic_po spiceprefix=X mult={leg['res_mult']}}}")
        rtop, rbottom = (node, "pad") if pull_up else ("pad", node)
        for dy, net in ((-30, rtop), (30, rbottom)):
            count += 1
            lines.append(label(x + 20, ry + dy, net, count, True))
        # The kit's res_generic_po has no capacitance, so each leg carries its
        # poly estimate as two halves, one on the pad and one on the switch node.
        half = poly_cap_ff(leg) / 2
        for dx, end, net in ((80, "pad", "pad"), (140, "sw", node)):
            lines.append(f"C {{devices/capa.sym}} {x + dx} {ry} 0 0 {{name=Cp_{leg['side']}_{leg['name']}_{end} m=1 "
                         f"value=\"'{half * 1e-15:.4e}*sw_fox_poly_cap'\" footprint=1206 device=\"poly estimate\"}}")
            for dy, pin in ((-30, net), (30, "vss")):
                count += 1
                lines.append(label(x + dx, ry + dy, pin, count))
        lines.append(text(f"poly estimate {2 * half:.1f} fF", x + 40, ry + 60))
        share = leg["share"]
        lines.append(text(f"{leg['leg_ohm']:.0f} ohm leg on {leg['code']},", x + 40, y - 20))
        lines.append(text(f"switch takes {100 - 100 * share:.0f} %", x + 40, y))
        lines.append(text(f"poly {100 * share:.0f} % of the leg", x + 40, ry - 10))

    # Wire estimates
    for n, net in enumerate([f"pg[{b}]" for b in range(GATE_BITS)] + [f"ng[{b}]" for b in range(GATE_BITS)]):
        x = 200 * (n % GATE_BITS)
        y = 700 if net.startswith("pg") else 900
        lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cw_{net[:2]}{net[3:-1]} m=1 value={GATE_WIRE_FF}f "
                     f"footprint=1206 device=\"wire estimate\"}}")
        count += 1
        lines.append(label(x, y - 30, net, count))
        count += 1
        lines.append(label(x, y + 30, "vss", count))
    lines.append(text(f"Cw_pg and Cw_ng are wire estimates, {GATE_WIRE_FF} fF for a gate run across the leg array",
                      -400, 620, 0.2))
    lines.append(f"C {{devices/capa.sym}} -300 400 0 0 {{name=Cw_pad m=1 value={PAD_WIRE_FF}f "
                 f"footprint=1206 device=\"wire estimate\"}}")
    count += 1
    lines.append(label(-300, 370, "pad", count))
    count += 1
    lines.append(label(-300, 430, "vss", count))
    lines.append(text(f"Cw_pad is a wire estimate, {PAD_WIRE_FF} fF for the pad bus over the legs", -400, 480, 0.2))

    # Poly estimates
    pad_ff = sum(poly_cap_ff(leg) for leg in legs()) / 2
    lines.append(text(f"Cp_* are poly estimates until extraction: {POLY_AREA_AF:g} aF/um2 and {POLY_EDGE_AF:g} aF/um of edge "
                      "to substrate (the kit's field poly coefficients), scaled by the kit's sw_fox_poly_cap,", -400, 1000, 0.2))
    lines.append(text(f"half of each leg at its pad end and half at its switch end, {pad_ff:.1f} fF on the pad in all.",
                      -400, 1030, 0.2))

    # Gate map
    lines.append(text("Gate bits 6s+i drive segment s (a, b, c) with i = 0..4 on code bit i, i = 5 the base leg.", -400, -600, 0.2))
    lines.append(text("Bits 18..20 are trim1 magnitude bits 0..2, bits 21..23 trim2. pg pulls up, ng pulls down.", -400, -570, 0.2))
    lines.append(text(f"Segment poly is {POLY_WIDTH:g} um wide, so that the pad carries at most 150 fF of poly at the kit's "
                      "high capacitance corner. Narrower poly widens the spread that the code range must cover.",
                      -400, -540, 0.2))
    lines.append(text("Binary switches are multiples of the weight-1 switch, so the code steps stay even at every corner.",
                      -400, -510, 0.2))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).resolve().parents[1] / "drv_out.sch"
    target.write_text(schematic())
