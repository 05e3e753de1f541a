#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# skew.py    Launch skew between neighbouring DQs of a byte
# ----------------------------------------------------------------------------

import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import tx  # noqa: E402
from rospam import lane, replica, spice  # noqa: E402
from rospam.measure import MeasureError, crossings  # noqa: E402

UI                  = tx.UI

# Halving the step from 12.5 ps moved no pad edge by more than 1.1 ps in a mismatch
# sample at ss; from 25 ps it moved them by up to 5.8 ps.
TIME_STEP           = 12.5e-12

# The first window opens up to 2.9 ns after the word launch and the pad follows about
# 2.2 ns later at ss, so the run ends that long after the last symbol's launch.
EDGE_TAIL           = 5.5e-9

# Both slices take the same words: a walk over the single-bit transitions, nine
# symbols long so that each repeat moves every transition into the next slot.
WALK                = [0, 1, 2, 3, 0, 3, 2, 1, 0]
WORDS               = 3
SYMBOLS             = numpy.array((WALK * WORDS)[:8 * WORDS], dtype=int)

# A byte's data slices share one ck_phase, one ser_div and one run of the p phases.
# tx_dq.sp draws them inside the slice, so the deck takes them out of it once: the
# victim sits where tx_dq puts its slice, at the far end of the run, and the
# neighbour one DQ pitch further on.
TX_DQ               = spice.ROOT / "spice" / "tx_dq.sp"
SHARED              = re.compile(r"(xphase|rw_p\d+_\d+|cw_p\d+_\d+|xbal\d+[pn])")
FAR_ENDS            = [f"{phase}_end" for phase in tx.PHASES]
BYTE                = "byte_"
VICTIM_PAD          = "v(txpad)"
NEIGHBOUR_PAD       = "v(txpadn)"
DQS                 = 16
PITCH_UM            = tx.RUN_LENGTH / DQS
PITCH_FF            = tx.RUN_FF / DQS

# Package: each trace of a byte is routed to the byte's length within LENGTH_TOLERANCE,
# so two neighbours differ by up to twice that. At the inner line's phase delay at the
# Nyquist frequency, its neighbours quiet (about 9.1 ps per mm in chan_pkg.sp), 0.1 mm
# keeps the package's share under 2 ps, small beside the slices' own.
PACKAGE             = spice.ROOT / "spice" / "chan_pkg.sp"
LENGTH_TOLERANCE_MM = 0.1
NYQUIST             = 1e9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def nodes_of(words):
    """Node words of a device or instance line."""
    if words[0][0] in "rc":
        return words[1:3]
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def split_slice(text):
    """tx_dq's ports, the lines of one slice and the lines that the byte shares."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?ms)^\.subckt tx_dq\b(.*?)^\.ends", joined)
    if not found:
        raise ValueError("tx_dq.sp holds no subcircuit tx_dq")
    header, *body = found.group(1).strip().split("\n")
    ports = header.split()
    own, shared = [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        (shared if SHARED.fullmatch(words[0]) else own).append(words)
    if sum(words[0] == "xphase" for words in shared) != 1:
        raise ValueError("tx_dq must hold one ck_phase")

    # Every node of the shared part that the slice uses must be a port or a far end.
    reached = {node for words in shared for node in nodes_of(words)} - set(ports)
    used = {node for words in own for node in nodes_of(words)}
    if set(FAR_ENDS) - reached or (reached & used) - set(FAR_ENDS):
        raise ValueError("the slice and the shared phases of tx_dq meet at nodes other than the run's far ends")
    return ports, own, shared


def slice_subcircuit(ports, own):
    kept = [port for port in ports if any(port in nodes_of(words) for words in own)]
    lines = [f".subckt tx_dq_slice {' '.join(kept + FAR_ENDS)}"] + [" ".join(words) for words in own]
    return lines + [".ends tx_dq_slice"], kept + FAR_ENDS


def placed(words, outside):
    """A line of tx_dq at top level: its ports as outside names them, its own nodes and name prefixed."""
    nodes = nodes_of(words)
    renamed = [outside.get(node, BYTE + node) for node in nodes]
    name = words[0][0] + BYTE + words[0][1:]
    return " ".join([name] + renamed + words[1 + len(nodes):])


def pitch(near, far):
    """One DQ pitch of the run, a kit metal 3 section with its wire capacitance at each end."""
    return [f"rw{far} {near} {far} sky130_fd_pr__res_generic_m3 W={tx.RUN_WIDTH} L={PITCH_UM:g} m=1",
            f"cw{far}_a {near} 0 {PITCH_FF / 2:g}f", f"cw{far}_b {far} 0 {PITCH_FF / 2:g}f"]


def deck(where, codes, timing, symbols):
    vdd = where["vdd"]
    first = timing["first_word_ns"] * 1e-9
    launch = timing["word_launch_ns"] * 1e-9
    stop = first + launch + len(symbols) * UI + EDGE_TAIL

    ports, own, shared = split_slice(TX_DQ.read_text())
    subcircuit, slice_ports = slice_subcircuit(ports, own)
    side = lane.transmit_side(vdd, codes, timing, symbols, clock=False)
    slices = [line for line in side if line.split()[:1] == ["xtxd"]]
    if len(slices) != 1 or len(slices[0].split()) != len(ports) + 2:
        raise ValueError("the transmit side must hold one tx_dq instance")
    outside = dict(zip(ports, slices[0].split()[1:-1]))

    lines = ["* skew bench, two neighbouring data slices", spice.preamble(where), ""] + subcircuit + [""]
    # The supplies ramp from zero as in the lane, because the operating point of two
    # slices with mismatch took Newton 10,000 iterations and gmin and source stepping at ff.
    supply = f"pwl(0 0 {lane.SUPPLY_RAMP * 1e9:.3f}n {vdd})"
    lines += [f"vhigh high 0 {supply}", f"vtxd vdd_txd 0 {supply}", ""]
    lines += [line for line in side if line not in slices] + [""]

    # the byte's ck_phase, run and balance gates, then one pitch on to the neighbour
    lines += [placed(words, outside) for words in shared]
    taps = {"victim": {end: BYTE + end for end in FAR_ENDS}, "neighbour": {end: f"{BYTE}{end}_next" for end in FAR_ENDS}}
    for end in FAR_ENDS:
        lines += pitch(taps["victim"][end], taps["neighbour"][end])
    lines.append("")

    for name, pad in (("xtxd", "txpad"), ("xtxn", "txpadn")):
        nodes = dict(outside, pad=pad, **taps["victim" if name == "xtxd" else "neighbour"])
        lines.append(f"{name} {' '.join(nodes[port] for port in slice_ports)} tx_dq_slice")
    lines += tx.pad_load("rtd", "txpad") + tx.pad_load("rtn", "txpadn") + [""]

    probes = [VICTIM_PAD, NEIGHBOUR_PAD] + [f"v({node})" for tap in taps.values() for node in tap.values()]
    probes += [f'"xtxd.q{bit}[{slot}]"' for bit in "ml" for slot in range(4)]
    lines += [".options klu", ".control", "save " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran {TIME_STEP * 1e12:g}p {stop * 1e9:.3f}n uic", "wrdata skew.txt " + " ".join(probes),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def tap_probes(place):
    suffix = "_next" if place == "neighbour" else ""
    return [f"v({BYTE}{end}{suffix})" for end in FAR_ENDS]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def column(table, name):
    if name not in table:
        raise MeasureError(f"{name} is missing from the table")
    return table[name]


def waveform(time, volts, name):
    volts = numpy.asarray(volts, dtype=float)
    if volts.shape != numpy.shape(time) or not numpy.isfinite(volts).all():
        raise MeasureError(f"{name} is not a finite waveform on the time base")
    return volts


def pad_skew(time, first_pad, second_pad, first_symbols, second_symbols, ideal):
    """Worst difference of two pads' edge delays, each after its own symbol's ideal launch.

    Only symbols at which both pads make the same single-bit transition are compared,
    so a difference of pattern adds nothing. Returns the signed worst (first less
    second) and the compared (index, first delay, second delay) rows.
    """
    time = numpy.asarray(time, dtype=float)
    first_pad, second_pad = waveform(time, first_pad, "the first pad"), waveform(time, second_pad, "the second pad")
    first = tx.single_bit_edges(time, first_pad, numpy.asarray(first_symbols, dtype=int), ideal)
    second = tx.single_bit_edges(time, second_pad, numpy.asarray(second_symbols, dtype=int), ideal)
    others = {index: (delay, kind) for delay, index, kind in zip(*second[:3])}
    rows = [(index, delay, others[index][0]) for delay, index, kind in zip(*first[:3])
            if index in others and others[index][1] == kind]
    if not rows:
        raise MeasureError("the two pads make no single-bit transition at the same symbol")
    slots = {index % 4 for index, _, _ in rows}
    if len(slots) < 4:
        raise MeasureError(f"compared edges fall in slots {sorted(int(slot) for slot in slots)} only")
    differences = numpy.array([delay - other for _, delay, other in rows])
    return float(differences[numpy.argmax(numpy.abs(differences))]), rows


def matched_edges(earlier, later, span):
    """Each edge of earlier with the one edge of later within span after or before it."""
    earlier, later = numpy.asarray(earlier, dtype=float), numpy.asarray(later, dtype=float)
    if earlier.size == 0:
        raise MeasureError("no edge to match")
    pairs = []
    for moment in earlier:
        near = later[numpy.abs(later - moment) < span]
        if near.size != 1:
            raise MeasureError(f"{near.size} edges within {span * 1e12:.0f} ps of {moment * 1e9:.3f} ns")
        pairs.append(near[0] - moment)
    return numpy.array(pairs)


def tap_skew(time, taps, level, start, stop):
    """Worst difference between adjacent taps' crossings of level from start to stop, both edges.

    taps run from the near end to the far end. Returns the signed worst (the farther
    tap less the nearer) and the pair's index.
    """
    if len(taps) < 2:
        raise MeasureError("need two taps or more")
    time = numpy.asarray(time, dtype=float)
    worst, where = 0.0, None
    for rising in (True, False):
        edges = []
        for wave in taps:
            found = crossings(time, wave, level, rising)
            edges.append(found[(found > start) & (found < stop)])
        for index in range(len(taps) - 1):
            if edges[index].size != edges[index + 1].size:
                raise MeasureError(f"taps {index} and {index + 1} cross {edges[index].size} and "
                                   f"{edges[index + 1].size} times")
            differences = matched_edges(edges[index], edges[index + 1], tx.PHASE_PERIOD / 4)
            extreme = differences[numpy.argmax(numpy.abs(differences))]
            if where is None or abs(extreme) > abs(worst):
                worst, where = float(extreme), index
    return worst, where


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def section_parameters(text, name="chan_pkg_mm"):
    body = re.search(rf"(?ms)^\.subckt {name}\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"no subcircuit {name}")
    return {key: spice_number(value) for key, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", body.group(1))}


def delay_per_mm(parameters, frequency):
    """Phase delay of one mm of the inner line with its neighbours quiet."""
    needed = ["rdc", "lext", "cg_inner", "cm"] + [f"{kind}{k}" for kind in ("rs", "ls", "rd", "cd") for k in range(4)]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ValueError(f"the package section lacks {', '.join(missing)}")
    s = 2j * numpy.pi * frequency
    p = parameters
    series = p["rdc"] + s * p["lext"] + sum(p[f"rs{k}"] * s * p[f"ls{k}"] / (p[f"rs{k}"] + s * p[f"ls{k}"])
                                            for k in range(4))
    shunt = s * (p["cg_inner"] + 2 * p["cm"]) + sum(1 / (p[f"rd{k}"] + 1 / (s * p[f"cd{k}"])) for k in range(4))
    return float(numpy.sqrt(series * shunt).imag / (2 * numpy.pi * frequency))


def package_skew():
    parameters = section_parameters(PACKAGE.read_text())
    return 2 * LENGTH_TOLERANCE_MM * delay_per_mm(parameters, NYQUIST)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(time, table, vdd, timing):
    """Skew figures; the pad skew holds the run's pitch between the two taps, shown alone as well."""
    victim_taps = [column(table, probe) for probe in tap_probes("victim")]
    neighbour_taps = [column(table, probe) for probe in tap_probes("neighbour")]
    phases = dict(table, **dict(zip(tx.PHASE_NETS, victim_taps)))
    _, _, ideal = tx.launch_instants(time, phases, vdd, SYMBOLS, timing)
    pad, rows = pad_skew(time, column(table, VICTIM_PAD), column(table, NEIGHBOUR_PAD), SYMBOLS, SYMBOLS, ideal)
    runs = [tap_skew(time, [near, far], vdd / 2, ideal[0], ideal[-1])[0]
            for near, far in zip(victim_taps, neighbour_taps)]
    run = max(runs, key=abs)
    package = package_skew()
    return {
        "launch_skew_ps":    (abs(pad) + package) * 1e12,
        "pad_skew_ps":       abs(pad) * 1e12,
        "phase_run_skew_ps": abs(run) * 1e12,
        "package_skew_ps":   package * 1e12,
        "compared_edges":    float(len(rows)),
    }


def main():
    where = spice.corner()
    folder = where["folder"].resolve()
    codes, timing = tx.defaults()
    try:
        calibrated = tx.calibrated_codes(where)
        codes = dict(codes, **calibrated)
        text, probes = deck(where, codes, timing, SYMBOLS)
        log = spice.run(text, folder, "skew")
        time, table = lane.read_table(folder / "skew.txt", probes)
        result = figures(time, table, where["vdd"], timing)
        result["analysis_s"] = spice.analysis_seconds(log)
        result.update({f"code_{name}": float(value) for name, value in calibrated.items()})
    except (spice.SimulationError, MeasureError, OSError, ValueError, replica.ReplicaError) as failure:
        print(f"skew failed: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not numpy.isfinite(value):
            print(f"skew failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
