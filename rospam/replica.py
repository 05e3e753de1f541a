# ----------------------------------------------------------------------------
# replica.py    Calibration replicas, comparator offset and driver at DC
# ----------------------------------------------------------------------------

import re
import resource

import numpy
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from rospam import lane, spice

CODES          = 32
TRIM_LIMIT     = 7
REFERENCE_OHM  = 150.0
SWEEP_LOW      = 0.05       # sweep span, fractions of vdd
SWEEP_HIGH     = 0.95
SWEEP_STEPS    = 36
HOLD_NS        = 10
RAMP_NS        = 2000
TRIM_CODE      = 16         # zpu and zpd while the trim legs are swept
TRIM_LEGS      = [1, 2, 4, -1, -2, -4]
LADDER_ENDS    = (0.25, 0.75)   # lvl0 and lvl3 while the ladder is measured, fractions of vdd
CODE_OHMS      = 1000       # poly between a static code source and its input

# Comparator bench
CLOCK_RISE_NS  = 0.2
DECISION_NS    = 6.0
SEARCH_SPAN_V  = 0.02
SEARCH_STEPS   = 11
OPEN_LIMIT_V   = 50e-6      # an undecided latch is taken as noise this close to the trip
TRAN_STEP_PS   = 100

# Thevenin resistance that each comparator input sees from its replica, ohms
SOURCE_OHM = {"half": 40e3, "zq": 75.0, "zmid": 75.0, "tap1": 53e3, "lvl1": 25.0, "tap2": 53e3, "lvl2": 25.0}
CMP_INPUTS = ["half", "zq", "zmid", "tap1", "lvl1", "tap2", "lvl2"]
PAIRS      = {0: ("half", "zq"), 1: ("zmid", "half"), 2: ("tap1", "lvl1"), 3: ("tap2", "lvl2")}


class ReplicaError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def code_sources(name, width):
    """An alterable source and a poly resistor for each bit of a static code."""
    lines = []
    for bit in range(width):
        source = f"{name}_s{bit}"
        lines += [f"v{name}{bit} {source} 0 dc 0", lane.poly(f"r{name}{bit}", source, f"{name}[{bit}]", CODE_OHMS)]
    return lines


def leg_codes(width):
    """Code 0 and each single bit: the legs of one node add, so these give every code."""
    return [0] + [1 << bit for bit in range(width)]


def every_code(blocks, width):
    """Blocks at code 0 and each single bit, summed into the blocks of every code."""
    blocks = numpy.asarray(blocks)
    legs = blocks[1:] - blocks[0]
    return numpy.array([blocks[0] + sum(legs[bit] for bit in range(width) if code >> bit & 1)
                        for code in range(1 << width)])


def code_alters(name, width, value, vdd):
    return [f"alter v{name}{bit} dc = {vdd if value >> bit & 1 else 0}" for bit in range(width)]


def trim_bits(value):
    return lane.signed_trim(int(value))


def sweep_source(vdd):
    """The node voltage ramps up over the span and back down, RAMP_NS each way."""
    low, high = SWEEP_LOW * vdd, SWEEP_HIGH * vdd
    return (f"vsweep sweep 0 pwl(0 {low:.6f} {HOLD_NS}n {low:.6f} {HOLD_NS + RAMP_NS}n {high:.6f} "
            f"{HOLD_NS + 2 * RAMP_NS}n {low:.6f})")


def sweep_lines(name, index, vectors):
    step = RAMP_NS / (4 * SWEEP_STEPS)
    return [f"tran {step:.4f}n {HOLD_NS + 2 * RAMP_NS}n", f"wrdata {name}{index}.txt v(sweep) {vectors}", "destroy all"]


def run_sweeps(deck, folder, name, columns, sweeps, vdd):
    """Runs a deck of ramps; returns the grid, the columns by sweep on the grid and the log.

    Each column is the mean of the ramp up and the ramp down at each grid voltage,
    which takes out the current that charges the node's capacitance.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(sweeps):
        (folder / f"{name}{index}.txt").unlink(missing_ok=True)
    log = spice.run(deck, folder, name)
    low, high = SWEEP_LOW * vdd, SWEEP_HIGH * vdd
    grid = low + (high - low) * numpy.arange(SWEEP_STEPS + 1) / SWEEP_STEPS
    blocks = []
    for index in range(sweeps):
        data = numpy.loadtxt(folder / f"{name}{index}.txt", ndmin=2)
        if data.shape[1] != columns + 2:
            raise spice.SimulationError(f"{name}{index}.txt: {data.shape[1]} columns for {columns + 2}")
        time, volts = data[:, 0], data[:, 1]
        middle = (HOLD_NS + RAMP_NS) * 1e-9
        rising = (time >= HOLD_NS * 1e-9) & (time <= middle)
        falling = time >= middle
        if numpy.any(numpy.diff(volts[rising]) < 0) or numpy.any(numpy.diff(volts[falling]) > 0):
            raise spice.SimulationError(f"{name}{index}.txt: the ramp is not monotonic")
        columns_on_grid = []
        for column in range(columns):
            up = numpy.interp(grid, volts[rising], data[rising, column + 2])
            down = numpy.interp(grid, volts[falling][::-1], data[falling, column + 2][::-1])
            columns_on_grid.append((up + down) / 2)
        blocks.append(numpy.stack(columns_on_grid, axis=1))
    return grid, numpy.array(blocks), log


def control(lines):
    return [".control", "set wr_singlescale", "option numdgt=8", *lines, "quit", ".endc", ".end"]


# ----------------------------------------------------------------------------
# zq_rep: pull-up copy into the reference and pull-up over pull-down
# ----------------------------------------------------------------------------

def zq_deck(where):
    vdd = where["vdd"]
    lines = ["* zq_rep sweeps", spice.preamble(where), "", f"vvdd vdd 0 {vdd}", f"ven en_s 0 {vdd}",
             lane.poly("ren", "en_s", "en", CODE_OHMS)]
    lines += code_sources("zpu", 5) + code_sources("zpd", 5)
    lines += [sweep_source(vdd), "vzq sweep zq 0", "vzmid sweep zmid 0",
              f"xzq {lane.bus('zpu', 5)} {lane.bus('zpd', 5)} en zq zmid half vdd 0 zq_rep", ""]
    steps = []
    for index, code in enumerate(leg_codes(5)):
        steps += code_alters("zpu", 5, code, vdd) + code_alters("zpd", 5, code, vdd)
        steps += sweep_lines("zq", index, "i(vzq) i(vzmid) v(half)")
    return "\n".join(lines + control(steps)) + "\n"


def zq_tables(where, folder):
    grid, blocks, _ = run_sweeps(zq_deck(where), folder, "zq", 3, len(leg_codes(5)), where["vdd"])
    blocks = every_code(blocks, 5)
    return grid, {
        "zq_sink_a": {str(code): blocks[code, :, 0].tolist() for code in range(CODES)},
        "zmid_sink_a": {str(code): blocks[code, :, 1].tolist() for code in range(CODES)},
        "half_v": float(numpy.mean(blocks[:, :, 2])),
    }


# ----------------------------------------------------------------------------
# lvl_rep: the four level copies and the ladder
# ----------------------------------------------------------------------------

def lvl_deck(where):
    vdd = where["vdd"]
    lines = ["* lvl_rep sweeps", spice.preamble(where), "", f"vvdd vdd 0 {vdd}", "ven en_s 0 dc 0",
             lane.poly("ren", "en_s", "en", CODE_OHMS)]
    lines += code_sources("zpu", 5) + code_sources("zpd", 5) + code_sources("trim1", 4) + code_sources("trim2", 4)
    lines += [sweep_source(vdd)] + [f"vlvl{level} sweep lvl{level} 0" for level in range(4)]
    lines += [f"xlvl {lane.bus('zpu', 5)} {lane.bus('zpd', 5)} {lane.bus('trim1', 4)} {lane.bus('trim2', 4)} "
              "en lvl0 lvl1 lvl2 lvl3 tap1 tap2 vdd 0 lvl_rep", ""]
    currents = "i(vlvl0) i(vlvl1) i(vlvl2) i(vlvl3)"

    # The four nodes sit at one voltage, so the ladder carries no current in the sweeps.
    steps = [f"alter ven dc = {vdd}"]
    for index, code in enumerate(leg_codes(5)):
        steps += code_alters("zpu", 5, code, vdd) + code_alters("zpd", 5, code, vdd)
        steps += sweep_lines("lvl", index, currents)
    steps += code_alters("zpu", 5, TRIM_CODE, vdd) + code_alters("zpd", 5, TRIM_CODE, vdd)
    for index, trim in enumerate(TRIM_LEGS, start=len(leg_codes(5))):
        bits = trim_bits(trim)
        steps += code_alters("trim1", 4, bits, vdd) + code_alters("trim2", 4, bits, vdd)
        steps += sweep_lines("lvl", index, currents)

    # ladder alone, every leg and termination off, its ends held near level 0 and level 3
    steps += code_alters("zpu", 5, 0, vdd) + code_alters("zpd", 5, 0, vdd)
    steps += code_alters("trim1", 4, 0, vdd) + code_alters("trim2", 4, 0, vdd)
    low, high = (LADDER_ENDS[0] - SWEEP_LOW) * vdd, (LADDER_ENDS[1] - SWEEP_LOW) * vdd
    steps += ["alter ven dc = 0", f"alter vlvl0 dc = {-low:.6f}", f"alter vlvl3 dc = {-high:.6f}", "op",
              "let ladder_a = i(vlvl0)", "let ladder_low = v(lvl0)", "let ladder_high = v(lvl3)",
              "let ladder_tap1 = v(tap1)", "let ladder_tap2 = v(tap2)",
              "print ladder_a ladder_low ladder_high ladder_tap1 ladder_tap2"]
    return "\n".join(lines + control(steps)) + "\n"


def lvl_tables(where, folder):
    vdd = where["vdd"]
    codes = len(leg_codes(5))
    grid, blocks, log = run_sweeps(lvl_deck(where), folder, "lvl", 4, codes + len(TRIM_LEGS), vdd)
    found = spice.measures(log)
    names = ["ladder_a", "ladder_low", "ladder_high", "ladder_tap1", "ladder_tap2"]
    if any(name not in found for name in names):
        raise spice.SimulationError("lvl: the ladder figures are missing from the log")
    span = found["ladder_high"] - found["ladder_low"]
    ladder_ohm = span / abs(found["ladder_a"])
    taps = [(found[f"ladder_tap{k}"] - found["ladder_low"]) / span for k in (1, 2)]

    trims = blocks[codes:]
    codes = every_code(blocks[:codes], 5)
    base = codes[TRIM_CODE]
    half = {"trim1": base[:, 1] - base[:, 3] / 3 - 2 * base[:, 0] / 3,
            "trim2": base[:, 2] - 2 * base[:, 3] / 3 - base[:, 0] / 3}
    legs = {trim: trims[index] - base for index, trim in enumerate(TRIM_LEGS)}
    trim_sink = {"trim1": {}, "trim2": {}}
    for trim in range(-TRIM_LIMIT, TRIM_LIMIT + 1):
        sign = 1 if trim > 0 else -1
        total = sum((legs[sign * (1 << bit)] for bit in range(3) if abs(trim) >> bit & 1), numpy.zeros_like(base))
        trim_sink["trim1"][str(trim)] = total[:, 1].tolist()
        trim_sink["trim2"][str(trim)] = total[:, 2].tolist()
    return {
        "level_sink_a": {str(code): {str(level): codes[code, :, level].tolist() for level in (0, 3)}
                         for code in range(CODES)},
        "half_trim_sink_a": {name: values.tolist() for name, values in half.items()},
        "trim_sink_a": trim_sink,
        "ladder_ohm": ladder_ohm,
        "tap_fractions": taps,
    }, grid


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def _entry(replica, *keys):
    table = replica
    try:
        for key in keys:
            table = table[key]
    except (KeyError, TypeError):
        raise ReplicaError(f"the replica tables hold no entry {'/'.join(keys)}") from None
    return numpy.asarray(table, dtype=float)


def _root(grid, sink):
    """Voltage at which a node's sink current, rising with voltage, is zero."""
    if not sink[0] < 0 < sink[-1]:
        raise ReplicaError(f"the node settles outside the swept {grid[0]:.3f} to {grid[-1]:.3f} V")
    spline = CubicSpline(grid, sink)
    return float(brentq(spline, grid[0], grid[-1], xtol=1e-9))


def _code(value, low, high, name):
    if int(value) != value or not low <= value <= high:
        raise ReplicaError(f"{name} {value} is outside {low} to {high}")
    return str(int(value))


def _zq(replica, zpu, zpd, reference_ohm):
    """zq, and zmid with the pull-up copy moved from zpd's sweep to zpu."""
    grid = _entry(replica, "grid_v")
    up = _entry(replica, "zq_sink_a", zpu)
    zq = _root(grid, up + grid / reference_ohm)
    zmid = _root(grid, _entry(replica, "zmid_sink_a", zpd) + up - _entry(replica, "zq_sink_a", zpd))
    return zq, zmid


def _outer(replica, zpu, zpd):
    """lvl0 and lvl3 loaded by the ladder between them."""
    grid = _entry(replica, "grid_v")
    level0 = _entry(replica, "level_sink_a", zpd, "0")
    level3 = _entry(replica, "level_sink_a", zpu, "3")
    ladder = float(_entry(replica, "ladder_ohm"))
    low, high = _root(grid, level0), _root(grid, level3)
    for _ in range(4):
        current = (high - low) / ladder
        low, high = _root(grid, level0 - current), _root(grid, level3 + current)
    return low, high


def _middle(replica, level, zpu, zpd, trim):
    """lvl1 or lvl2: each copy is a share of the all-up and all-down copies at one
    voltage, since every copy has the same termination and the same segment legs."""
    grid = _entry(replica, "grid_v")
    ups = level / 3
    name = f"trim{level}"
    sink = (ups * _entry(replica, "level_sink_a", zpu, "3") + (1 - ups) * _entry(replica, "level_sink_a", zpd, "0")
            + _entry(replica, "half_trim_sink_a", name) + _entry(replica, "trim_sink_a", name, trim))
    return _root(grid, sink)


def _codes(zpu, zpd, trim1, trim2):
    return (_code(zpu, 0, CODES - 1, "zpu"), _code(zpd, 0, CODES - 1, "zpd"),
            _code(trim1, -TRIM_LIMIT, TRIM_LIMIT, "trim1"), _code(trim2, -TRIM_LIMIT, TRIM_LIMIT, "trim2"))


def node_volts(replica, zpu, zpd, trim1=0, trim2=0, reference_ohm=REFERENCE_OHM):
    """Every comparator input of the replicas at the given codes, composed from the sweeps."""
    zpu, zpd, trim1, trim2 = _codes(zpu, zpd, trim1, trim2)
    volts = {"half": float(_entry(replica, "half_v"))}
    volts["zq"], volts["zmid"] = _zq(replica, zpu, zpd, reference_ohm)
    low, high = _outer(replica, zpu, zpd)
    first, second = _entry(replica, "tap_fractions")
    volts.update(lvl0=low, lvl3=high, tap1=low + first * (high - low), tap2=low + second * (high - low))
    volts["lvl1"] = _middle(replica, 1, zpu, zpd, trim1)
    volts["lvl2"] = _middle(replica, 2, zpu, zpd, trim2)
    return volts


def compare_volts(replica, cal_sel, zpu, zpd, trim1, trim2, reference_ohm=REFERENCE_OHM):
    """cal_cmp's differential input at cal_swap 0; positive asks to raise the code under test."""
    zpu, zpd, trim1, trim2 = _codes(zpu, zpd, trim1, trim2)
    if cal_sel in (0, 1):
        zq, zmid = _zq(replica, zpu, zpd, reference_ohm)
        half = float(_entry(replica, "half_v"))
        return half - zq if cal_sel == 0 else zmid - half
    if cal_sel in (2, 3):
        low, high = _outer(replica, zpu, zpd)
        tap = low + float(_entry(replica, "tap_fractions")[cal_sel - 2]) * (high - low)
        return tap - _middle(replica, cal_sel - 1, zpu, zpd, trim1 if cal_sel == 2 else trim2)
    raise ReplicaError(f"cal_sel {cal_sel} is not 0 to 3")


# ----------------------------------------------------------------------------
# Searches as the logic runs them
# ----------------------------------------------------------------------------

def reads_lower(volts, swap, offset_v):
    """The logic's reading of cal_out: True means lower the code under test."""
    high = ((-volts if swap else volts) + offset_v) > 0
    return high if swap else not high


def offset_at(offset_v, cal_sel, swap):
    """One offset for every comparison, or offsets by cal_sel and cal_swap."""
    if numpy.ndim(offset_v) == 0:
        return float(offset_v)
    return float(offset_v[cal_sel][swap])


def search(decide, low, high):
    """First code in low..high that reads lower (binary search), high + 1 if none."""
    first, last = low, high + 1
    while first < last:
        middle = (first + last) // 2
        if decide(middle):
            last = middle
        else:
            first = middle + 1
    return first


def calibrate(replica, offset_v=0.0, swap_average=True, reference_ohm=REFERENCE_OHM):
    """Codes that the calibration finds: zpu, then zpd, then both trims.

    With swap_average every search runs at cal_swap 0 and 1 and the two codes are
    averaged, rounding down; otherwise it runs at cal_swap 0 alone. offset_v is
    cal_cmp's offset, one value or a [cal_sel][cal_swap] table. found is False when
    a search ends at either end of its range, where the target may lie beyond it.
    """
    codes, found = {"zpu": 0, "zpd": 0, "trim1": 0, "trim2": 0}, True
    for cal_sel, name in enumerate(["zpu", "zpd", "trim1", "trim2"]):
        low, high = (0, CODES - 1) if cal_sel < 2 else (-TRIM_LIMIT, TRIM_LIMIT)
        results = []
        for swap in ((0, 1) if swap_average else (0,)):
            offset = offset_at(offset_v, cal_sel, swap)

            def decide(code, cal_sel=cal_sel, name=name, swap=swap, offset=offset):
                trial = dict(codes, **{name: code})
                volts = compare_volts(replica, cal_sel, trial["zpu"], trial["zpd"], trial["trim1"], trial["trim2"],
                                      reference_ohm)
                return reads_lower(volts, swap, offset)

            result = search(decide, low, high)
            found = found and low < result <= high
            results.append(min(result, high))
        codes[name] = sum(results) // len(results)
    return codes, found


# ----------------------------------------------------------------------------
# cal_cmp: input offset by a binary search on the decision
# ----------------------------------------------------------------------------

def resistor(name, plus, minus, ohms):
    """res_xhigh_po above 10 kohm, otherwise generic poly."""
    if ohms >= 10e3:
        return f"x{name} {plus} {minus} 0 sky130_fd_pr__res_xhigh_po W=1 L={ohms / 2000 + 0.06:.3f} mult=1 m=1"
    return lane.poly(name, plus, minus, ohms)


def comparator_deck(where, volts, samples, header=None):
    """cal_cmp copies with every input driven from its replica's voltage and resistance.

    Each input that is the upper one of some comparison has a test source in series.
    """
    vdd = where["vdd"]
    lines = ["* cal_cmp offset search", header or spice.preamble(where), "", f"vvdd vdd 0 {vdd}"]
    for name in ("swap", "sel0", "sel1"):
        lines += [f"v{name} {name}_s 0 dc 0", lane.poly(f"r{name}", f"{name}_s", name, CODE_OHMS)]
    lines += [f"vclk clk_s 0 pulse(0 {vdd} {CLOCK_RISE_NS}n 100p 100p {2 * DECISION_NS}n {4 * DECISION_NS}n)",
              lane.poly("rclk", "clk_s", "clk", 50), ""]
    uppers = {plus for plus, _ in PAIRS.values()}
    for tag in samples:
        for pin in CMP_INPUTS:
            feed = f"{pin}_{tag}_c"
            lines.append(f"vc{tag}{pin} {feed} 0 {volts[pin]:.6f}")
            if pin in uppers:
                lines.append(f"vt{tag}{pin} {pin}_{tag}_t {feed} dc 0")
                feed = f"{pin}_{tag}_t"
            lines.append(resistor(f"r{tag}{pin}", feed, f"{pin}_{tag}", SOURCE_OHM[pin]))
        pins = " ".join(f"{pin}_{tag}" for pin in CMP_INPUTS)
        lines.append(f"x{tag} {pins} sel1 sel0 swap clk out_{tag} vdd 0 cal_cmp")
    return lines


def search_lines(samples, cal_sel, swap):
    """Control lines of a bisection on each copy's test source, all copies in one run."""
    plus = PAIRS[cal_sel][0]
    lines = [f"alter vswap dc = {'$vdd' if swap else 0}", f"alter vsel0 dc = {'$vdd' if cal_sel & 1 else 0}",
             f"alter vsel1 dc = {'$vdd' if cal_sel & 2 else 0}"]
    for tag in samples:
        lines += [f"set lo_{tag} = {-SEARCH_SPAN_V}", f"set hi_{tag} = {SEARCH_SPAN_V}", f"set open_{tag} = 1"]
    lines.append(f"repeat {SEARCH_STEPS}")
    for tag in samples:
        lines += [f"let mid = ($lo_{tag} + $hi_{tag}) / 2", f"set mid_{tag} = \"$&mid\"",
                  f"alter vt{tag}{plus} dc = $mid_{tag}"]
    lines.append(f"tran {TRAN_STEP_PS}p {CLOCK_RISE_NS + DECISION_NS}n")
    at = f"at={CLOCK_RISE_NS + DECISION_NS - 0.05}n"
    for tag in samples:
        # cal_out high: above the trip at cal_swap 0, below it at cal_swap 1
        above, below = ("hi", "lo") if not swap else ("lo", "hi")
        lines += [f"meas tran q_{tag} find v(out_{tag}) {at}", f"meas tran a_{tag} find v(x{tag}.oa) {at}",
                  f"meas tran b_{tag} find v(x{tag}.ob) {at}",
                  f"if q_{tag} > $vdd / 2", f"set {above}_{tag} = \"$mid_{tag}\"", "else",
                  f"set {below}_{tag} = \"$mid_{tag}\"", "end",
                  f"if abs(a_{tag} - b_{tag}) < $vdd / 2", f"set open_{tag} = \"$mid_{tag}\"", "end"]
    lines += ["destroy all", "end"]
    for tag in samples:
        lines += [f"echo trip {cal_sel} {swap} {tag} $lo_{tag} $hi_{tag} $open_{tag}", f"alter vt{tag}{plus} dc = 0"]
    return lines


def comparator_offsets(where, volts, folder, samples=("n",), header=None, name="cmp"):
    """cal_cmp's offset for each copy, [cal_sel][cal_swap], as cal_out = ((swap ? -v : v) + offset) > 0.

    The inputs sit at the replicas' voltages, so the plus input starts apart from the
    minus one; the trip is the true difference at which the decision flips.
    """
    samples = list(samples)
    steps = [f"set vdd = {where['vdd']}"]
    for cal_sel in PAIRS:
        for swap in (0, 1):
            steps += search_lines(samples, cal_sel, swap)
    lines = comparator_deck(where, volts, samples, header)
    log = spice.run("\n".join(lines + control(steps)) + "\n", folder, name)
    offsets = {tag: [[None, None] for _ in PAIRS] for tag in samples}
    for cal_sel, swap, tag, low, high, undecided in re.findall(
            r"(?m)^trip (\d) (\d) (\S+) (\S+) (\S+) (\S+)", log):
        cal_sel, swap = int(cal_sel), int(swap)
        low, high, undecided = float(low), float(high), float(undecided)
        if min(abs(low), abs(high)) >= SEARCH_SPAN_V * 0.999:
            raise spice.SimulationError(f"{name}: copy {tag} trips outside +-{SEARCH_SPAN_V * 1e3:g} mV")
        # The latch holds its last state until it decides, so a decision that is still
        # open at the sample time reads the previous one.
        if undecided != 1 and abs(undecided - (low + high) / 2) > OPEN_LIMIT_V:
            raise spice.SimulationError(f"{name}: copy {tag} is undecided {undecided * 1e3:.3f} mV from its trip")
        plus, minus = PAIRS[cal_sel]
        trip = (low + high) / 2 + volts[plus] - volts[minus]
        offsets[tag][cal_sel][swap] = float(trip if swap else -trip)
    if any(value is None for table in offsets.values() for row in table for value in row):
        raise spice.SimulationError(f"{name}: a search is missing from the log")
    return offsets


# ----------------------------------------------------------------------------
# Tables at one corner
# ----------------------------------------------------------------------------

def segment_ohms(replica):
    """Segment resistances at vdd / 2 across, the half-weight legs taken as half a weight-1 leg."""
    grid = numpy.asarray(replica["grid_v"])
    vdd = replica["vdd"]
    middle = vdd / 2
    at = {key: {code: float(CubicSpline(grid, replica[key][code])(middle)) for code in replica[key]}
          for key in ("zq_sink_a", "zmid_sink_a")}
    up = {code: -value for code, value in at["zq_sink_a"].items()}
    half_up = (up["1"] - up["0"]) / 2
    up = {code: value - half_up for code, value in up.items()}
    down = {code: at["zmid_sink_a"][code] + up[code] for code in up}
    half_down = (down["1"] - down["0"]) / 2
    down = {code: value - half_down for code, value in down.items()}
    return {"pull_up_ohm": {code: (vdd - middle) / value for code, value in up.items()},
            "pull_down_ohm": {code: middle / value for code, value in down.items()}}


def tables(where):
    """Transistor DC runs of zq_rep, lvl_rep and cal_cmp at the corner, JSON-able."""
    folder = where["folder"] / "replica"
    start = spice_cpu()
    grid, zq = zq_tables(where, folder)
    lvl, level_grid = lvl_tables(where, folder)
    if numpy.ptp(grid - level_grid) > 1e-9:
        raise spice.SimulationError("zq_rep and lvl_rep were swept on different grids")
    replica = {"corner": where["name"], "vdd": where["vdd"], "temp": where["temp"], "grid_v": grid.tolist(),
               "reference_ohm": REFERENCE_OHM, **zq, **lvl}
    replica.update(segment_ohms(replica))

    codes, found = calibrate(replica)
    offsets = comparator_offsets(where, node_volts(replica, **codes), folder)["n"]
    replica["offset_sel_v"] = offsets
    replica["offset_v"] = float(numpy.mean(offsets[0]))
    replica["codes"] = dict(codes, found=found)
    replica["cpu_s"] = spice_cpu() - start
    return replica


def spice_cpu():
    """CPU seconds of every ngspice run of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Driver: predrv and drv_out at DC
# ----------------------------------------------------------------------------

# (a, b, c, mid1, mid2) for each level, as therm_enc sets them
LEVEL_INPUTS = {0: (0, 0, 0, 0, 0), 1: (1, 0, 0, 1, 0), 2: (1, 1, 0, 0, 1), 3: (1, 1, 1, 0, 0)}
DATA_INPUTS  = ["a", "b", "c", "mid1", "mid2"]


def driver_deck(where):
    """Two copies of predrv and drv_out: one into 50 ohm, one with its pad held at vdd / 2."""
    vdd = where["vdd"]
    lines = ["* driver at DC", spice.preamble(where), "", f"vvdd vdd 0 {vdd}", f"ven en_s 0 {vdd}",
             lane.poly("ren", "en_s", "en", CODE_OHMS)]
    for name in DATA_INPUTS:
        lines += [f"v{name} {name}_s 0 dc 0", lane.poly(f"r{name}", f"{name}_s", name, CODE_OHMS)]
    lines += code_sources("zpu", 5) + code_sources("zpd", 5) + code_sources("trim1", 4) + code_sources("trim2", 4)
    lines += code_sources("ffe", 2)
    codes = f"{lane.bus('zpu', 5)} {lane.bus('zpd', 5)} {lane.bus('trim1', 4)} {lane.bus('trim2', 4)}"
    # A held level is its own previous symbol.
    prev = "c b a"
    for copy in ("load", "held"):
        gates = " ".join(lane.bus(f"{kind}_{copy}", 24) for kind in ("pg", "ng"))
        taps = " ".join(lane.bus(f"{kind}_{copy}", 3) for kind in ("pgf1", "pgf2", "ngf1", "ngf2"))
        lines += [f"xpre_{copy} a b c mid1 mid2 en {codes} {prev} {lane.bus('ffe', 2)} {gates} {taps} vdd 0 predrv",
                  f"xdrv_{copy} {gates} {taps} pad_{copy} vdd 0 drv_out",
                  f"xesd_{copy} pad_{copy} vdd 0 pad_esd"]
    lines += ["vload pad_load load 0", lane.poly("rloadup", "vdd", "load", 100), lane.poly("rloaddn", "load", "0", 100),
              f"vheld pad_held 0 {vdd / 2}", ""]
    return lines


def level_alters(level, vdd):
    return [f"alter v{name} dc = {vdd if bit else 0}" for name, bit in zip(DATA_INPUTS, LEVEL_INPUTS[level])]


def driver(where, codes):
    """Output impedance and the four DC levels into 50 ohm at the given codes, and untrimmed.

    zout_pu_ohm and zout_pd_ohm hold vdd / 2 across the driver, as the calibration does;
    the *_level_ohm figures are taken at level 3 and level 0 into the 50 ohm load.
    """
    vdd = where["vdd"]
    lines = driver_deck(where)
    steps = (code_alters("zpu", 5, codes["zpu"], vdd) + code_alters("zpd", 5, codes["zpd"], vdd)
             + code_alters("trim1", 4, trim_bits(codes["trim1"]), vdd)
             + code_alters("trim2", 4, trim_bits(codes["trim2"]), vdd))
    for level in range(4):
        steps += level_alters(level, vdd) + ["op", f"let level{level} = v(pad_load)", f"let held{level} = i(vheld)",
                                             f"let load{level} = i(vload)",
                                             f"print level{level} held{level} load{level}"]
    steps += code_alters("trim1", 4, 0, vdd) + code_alters("trim2", 4, 0, vdd)
    for level in (1, 2):
        steps += level_alters(level, vdd) + ["op", f"let untrimmed{level} = v(pad_load)", f"print untrimmed{level}"]
    log = spice.run("\n".join(lines + control(steps)) + "\n", where["folder"] / "replica", "driver")
    found = spice.measures(log)
    names = [f"level{level}" for level in range(4)] + ["held0", "held3", "load0", "load3", "untrimmed1", "untrimmed2"]
    if any(name not in found for name in names):
        raise spice.SimulationError("driver: a level or current is missing from the log")
    levels = [found[f"level{level}"] for level in range(4)]
    untrimmed = [levels[0], found["untrimmed1"], found["untrimmed2"], levels[3]]
    return {
        "zout_pu_ohm": (vdd - vdd / 2) / found["held3"],
        "zout_pd_ohm": (vdd / 2) / -found["held0"],
        "zout_pu_level_ohm": (vdd - levels[3]) / found["load3"],
        "zout_pd_level_ohm": levels[0] / -found["load0"],
        "levels_v": levels,
        "rlm": level_mismatch(levels),
        "levels_untrimmed_v": untrimmed,
        "rlm_untrimmed": level_mismatch(untrimmed),
    }


def level_mismatch(levels):
    """Smallest level spacing over the largest."""
    spacing = numpy.diff(levels)
    if numpy.any(spacing <= 0):
        raise ReplicaError(f"levels {levels} do not rise")
    return float(spacing.min() / spacing.max())


def driver_impedances(where):
    """Three-segment output impedance at every zpu and zpd, pad held at vdd / 2."""
    vdd = where["vdd"]
    lines = driver_deck(where)
    steps = []
    for side, level in (("zpu", 3), ("zpd", 0)):
        steps += level_alters(level, vdd)
        for code in leg_codes(5):
            steps += code_alters(side, 5, code, vdd) + ["op", f"let {side}{code} = i(vheld)", f"print {side}{code}"]
    log = spice.run("\n".join(lines + control(steps)) + "\n", where["folder"] / "replica", "impedance")
    found = spice.measures(log)
    result = {}
    for side, across in (("zpu", vdd / 2), ("zpd", -vdd / 2)):
        currents = every_code([found[f"{side}{code}"] for code in leg_codes(5)], 5)
        result[side] = (across / currents).tolist()
    return result
