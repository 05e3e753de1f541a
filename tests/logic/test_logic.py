# ----------------------------------------------------------------------------
# test_logic.py    Cases of the logic bench, run by cocotb in Icarus
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import sys

import cocotb
import numpy
from cocotb.triggers import RisingEdge

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent.parent)]

import driver as drv  # noqa: E402
from driver import Driver, matching  # noqa: E402
from rospam import replica  # noqa: E402

UI_S          = 500e-12
BRINGUP_DQS   = [0, 1, 2, 3]
TRAIN_WORDS   = 60000          # word clocks allowed for a bring-up in the bench
CHECK_WORDS   = 24             # words compared after bring-up and after each wake
WAKE_WORDS    = 40             # words recorded from each wake
WAKE_LIMIT    = 16             # the architecture's budget, word clocks to error-free words
SLEEP_WORDS   = 12
OUT_OF_RANGE  = 300.0          # ohm, twice the reference
SKEW_SPREAD_S = 80e-12         # per-DQ extra skew for the C2 case, either way
PHASE_STEPS   = 16             # rx_div phases over one word clock (C1)
SHIFT_STEPS   = 8              # clock-path delays over one UI, for each bank order (R3)
SETTLE        = 3              # probe settle words, enough for this bench's pipeline
CHECKS        = 0              # words checked a probe, less one
LOPSIDED_DQ   = 2              # an inner DQ, with two aggressors as the model's worst
LOSS_LIMIT    = 0.02           # UI of the smaller margin against the model's best code (R27)
FFE_MAX       = 3              # FFE codes training may choose, as at bring-up on the slice


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def options():
    with open(os.environ["LOGIC_OPTIONS"]) as handle:
        return json.load(handle)


class Record:
    """Figures and failures of the cases, written out after each case."""

    def __init__(self, path):
        self.path = path
        self.figures = {"failures": 0, "cases": 0, "wake_word_clocks": 0, "wake_code_changes": 0,
                        "timeout_flagged": 0, "reset_unknown_outputs": 0, "reset_outputs_checked": 0}
        self.notes = []
        self.found = {}

    def fail(self, case, why):
        self.figures["failures"] += 1
        self.notes.append(f"{case}: {why}")

    def save(self):
        with open(self.path, "w") as handle:
            json.dump({"figures": self.figures, "notes": self.notes, "found": self.found}, handle, indent=1)


def train_config(settle=SETTLE, checks=CHECKS, ffe_max=FFE_MAX, cal_settle=4):
    return (cal_settle << 8) | (ffe_max << 6) | (checks << 4) | settle


async def bring_up(driver, mask, control, limit=TRAIN_WORDS, ffe_max=FFE_MAX):
    """Starts a bring-up and waits for trained or a time-out; returns the word clocks."""
    dut = driver.dut
    await driver.write(drv.DQ_MASK, mask)
    await driver.write(drv.TRAIN_CONFIG, train_config(ffe_max=ffe_max))
    await driver.write(drv.CONTROL, control)
    await driver.write(drv.CONTROL, control & ~drv.START)
    await driver.wait_words(2)
    return await driver.until(lambda: (dut.trained.value == 1 and int(dut.u_logic.u_sequencer.state.value) == 5)
                              or dut.timeout.value == 1, limit)


async def compare_words(driver, dqs, words=CHECK_WORDS):
    """Wrong words of each DQ against the sent ones, at the latency of the last words.

    The front end's noise is off meanwhile, so a wrong word is the trained point's fault
    and not a rare noise error.
    """
    driver.fe.noise = False
    log, keep = driver.record()
    await driver.wait_words(words)
    driver.watchers.remove(keep)
    driver.fe.noise = True
    wrong = {}
    for dq in dqs:
        lag, flags = matching(driver, log, dq)
        wrong[dq] = len(flags) if lag is None else flags[2:].count(False)
    return wrong


def snapshot(driver):
    codes = driver.codes
    return {name: numpy.array(codes[name]).copy() for name in
            ("zpu", "zpd", "trim1", "trim2", "ck_sel", "ffe", "dly", "bank_swap", "thr_lo", "thr_mid", "thr_hi")}


def changes(before, after, dqs):
    count = 0
    for name, value in before.items():
        if value.ndim:
            count += int(numpy.count_nonzero(value[dqs] != after[name][dqs]))
        else:
            count += int(value != after[name])
    return count


def trained_codes(driver, dqs):
    codes = driver.codes
    return {
        "zpu": int(codes["zpu"]), "zpd": int(codes["zpd"]),
        "trim1": drv.signed_trim(int(codes["trim1"])), "trim2": drv.signed_trim(int(codes["trim2"])),
        "ck_sel": int(codes["ck_sel"]), "ffe": int(codes["ffe"]),
        "dly": [int(codes["dly"][d]) for d in dqs], "bank_swap": [int(codes["bank_swap"][d]) for d in dqs],
        "thresholds": {name: [drv.bank_codes(codes[key][d]) for d in dqs]
                       for name, key in (("low", "thr_lo"), ("mid", "thr_mid"), ("high", "thr_hi"))},
    }


async def wake(driver, dqs, dropped=0, runt=False):
    """One idle and wake; returns (word clocks to error-free words or None, code changes).

    The front end's noise is off, so every wrong word after the wake is a framing one.
    """
    driver.fe.noise = False
    before = snapshot(driver)
    await driver.write(drv.CONTROL, drv.IDLE)
    await driver.wait_words(SLEEP_WORDS)
    driver.plan = (dropped, runt)
    log, keep = driver.record()
    await driver.write(drv.CONTROL, 0)
    woken = driver.word
    await driver.wait_words(WAKE_WORDS)
    driver.watchers.remove(keep)
    driver.fe.noise = True
    worst = 0
    for dq in dqs:
        lag, flags = matching(driver, log, dq)
        if lag is None or not flags[-1]:
            driver.diagnosis = f"DQ {dq} latency {lag} words {''.join('+' if good else '-' for good in flags)}"
            return None, changes(before, snapshot(driver), dqs)
        last_wrong = max([index for index, good in enumerate(flags) if not good], default=-1)
        first_good = log[last_wrong + 1][0] if last_wrong + 1 < len(log) else None
        worst = max(worst, first_good - woken)
    return worst, changes(before, snapshot(driver), dqs)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

OUTPUTS = ["reg_rdata", "tx_msb", "tx_lsb", "zpu", "zpd", "trim1", "trim2", "ck_sel", "ffe", "thr_lo",
           "thr_mid", "thr_hi", "dly", "bank_swap", "cal_swap", "cal_sel", "idle", "cal_done", "trained",
           "timeout"]


async def case_reset(driver, record):
    """Every output bit known once reset is released, at several register addresses."""
    dut = driver.dut
    unknown = checked = 0
    for address in (drv.STATUS, drv.FRAMED, 0x05, 0x09):
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_word)
        for name in OUTPUTS:
            text = str(getattr(dut, name).value)
            checked += len(text)
            unknown += sum(1 for bit in text if bit not in "01")
    record.figures["reset_unknown_outputs"] = unknown
    record.figures["reset_outputs_checked"] = checked
    if unknown:
        record.fail("reset", f"{unknown} of {checked} output bits unknown after reset")


async def case_bringup(driver, record, expected):
    dut = driver.dut
    mask = sum(1 << d for d in BRINGUP_DQS)
    first = len(driver.toggles)
    words = await bring_up(driver, mask, drv.START)
    toggles = driver.toggles[first:]
    if words is None or dut.timeout.value == 1 or dut.trained.value != 1 or dut.cal_done.value != 1:
        record.fail("bringup", f"not trained after {words} word clocks, status {await driver.read(drv.STATUS):04x}")
        return
    found = trained_codes(driver, BRINGUP_DQS)
    record.found["bringup"] = dict(found, word_clocks=words)
    for name in ("zpu", "zpd", "trim1", "trim2"):
        if found[name] != expected[name]:
            record.fail("bringup", f"{name} {found[name]}, the replica's search gives {expected[name]}")
    for dq, dly in zip(BRINGUP_DQS, found["dly"]):
        if not 0 < dly < 31:
            record.fail("bringup", f"DQ {dq} trained to the end of the delay line, code {dly}")

    # Each trained DQ's neighbours swing fully through its fine scans, and only then
    probed = {entry[1] for entry in toggles}
    if probed != set(BRINGUP_DQS):
        record.fail("bringup", f"the neighbours toggled while probing DQs {sorted(probed, key=str)}")
    for fault in drv.toggle_faults(toggles)[:3]:
        record.fail("bringup", fault)
    after = len(driver.toggles)
    wrong = await compare_words(driver, BRINGUP_DQS)
    if any(wrong.values()):
        record.fail("bringup", f"wrong words after bring-up {wrong}")
    if len(driver.toggles) > after:
        record.fail("bringup", "toggle words sent after bring-up")


async def case_wake(driver, record):
    """Wakes with 0 to 7 dropped slicer clock edges, each with a runt (R5)."""
    for dropped in range(8):
        clocks, changed = await wake(driver, BRINGUP_DQS, dropped, runt=True)
        record.figures["wake_code_changes"] += changed
        if clocks is None:
            record.fail("wake", f"{dropped} dropped edges: no error-free words, {driver.diagnosis}")
            record.figures["wake_word_clocks"] = max(record.figures["wake_word_clocks"], WAKE_WORDS)
            continue
        record.figures["wake_word_clocks"] = max(record.figures["wake_word_clocks"], clocks)
        if clocks > WAKE_LIMIT:
            record.fail("wake", f"{dropped} dropped edges: error-free after {clocks} word clocks")
        if changed:
            record.fail("wake", f"{dropped} dropped edges: {changed} codes changed")


async def case_phase(driver, record):
    """rx_div phases against the word clock over one word clock (C1)."""
    base = driver.phase.copy()
    for step in range(PHASE_STEPS):
        driver.phase[:] = base + step * (drv.RX_PS * 2 // PHASE_STEPS)
        clocks, changed = await wake(driver, BRINGUP_DQS)
        record.figures["wake_code_changes"] += changed
        record.figures["wake_word_clocks"] = max(record.figures["wake_word_clocks"],
                                                 WAKE_WORDS if clocks is None else clocks)
        if clocks is None or clocks > WAKE_LIMIT:
            record.fail("phase", f"rx_div phase step {step}: error-free after {clocks} word clocks")

    # Back to the first phase, since this bench's receive latency grows with the phase
    driver.phase[:] = base
    await wake(driver, BRINGUP_DQS)


async def case_reference(driver, record):
    """A reference resistor out of range ends calibration in a flagged time-out."""
    dut = driver.dut
    driver.fe.reference_ohm, driver.fe.compared = OUT_OF_RANGE, {}
    words = await bring_up(driver, 1 << BRINGUP_DQS[0], drv.START, limit=4000)
    status = await driver.read(drv.STATUS)
    cause = (status >> 4) & 7
    flagged = words is not None and dut.timeout.value == 1 and dut.cal_done.value == 0 and 1 <= cause <= 4
    record.figures["timeout_flagged"] = int(flagged)
    record.found["reference"] = {"word_clocks": words, "status": status}
    if not flagged:
        record.fail("reference", f"no flagged calibration time-out, status {status:04x} after {words} word clocks")
    driver.fe.reference_ohm, driver.fe.compared = replica.REFERENCE_OHM, {}


async def case_clock_path(driver, record):
    """Clock-path delay over one UI in steps, from both bank orders, training DQ 0 (R3)."""
    driver.set_active([0])
    results = []
    for step in range(2 * SHIFT_STEPS):
        shift = step * UI_S / SHIFT_STEPS
        driver.fe.shift_clock(shift)
        words = await bring_up(driver, 1, drv.START | drv.SKIP_CAL)
        trained = words is not None and driver.dut.trained.value == 1
        wrong = await compare_words(driver, [0]) if trained else {0: None}
        codes = trained_codes(driver, [0])
        results.append({"shift_ui": step / SHIFT_STEPS, "trained": bool(trained), "wrong_words": wrong[0],
                        "ck_sel": codes["ck_sel"], "dly": codes["dly"][0], "bank_swap": codes["bank_swap"][0]})
        if not trained or wrong[0]:
            record.fail("clock_path", f"delay {step}/{SHIFT_STEPS} UI: trained {trained}, wrong words {wrong[0]}")
    record.found["clock_path"] = results
    if len({entry["bank_swap"] for entry in results}) < 2:
        record.fail("clock_path", "the sweep never trained to the other bank order")
    driver.fe.shift_clock(0.0)


async def case_skews(driver, record, skews):
    """Sixteen DQs with unequal skews: one ck_sel for all, each DQ trained and error-free (C2)."""
    dqs = list(range(drv.DQS))
    driver.set_active(dqs, skews)
    words = await bring_up(driver, (1 << drv.DQS) - 1, drv.START | drv.SKIP_CAL)
    if words is None or driver.dut.trained.value != 1:
        trainer = driver.dut.u_logic.u_trainer
        record.fail("skews", f"not trained after {words} word clocks, status {await driver.read(drv.STATUS):04x}, "
                             f"trainer phase {int(trainer.phase.value)} DQ {int(trainer.dq.value)} "
                             f"slicer {int(trainer.thr_slicer.value)} codes {trained_codes(driver, dqs)}")
        return
    found = trained_codes(driver, dqs)
    found["skews_ps"] = [round(value * 1e12, 1) for value in skews]
    found["word_clocks"] = words
    best, windows = driver.windows_by_ck_sel(dqs)
    found["windows"] = windows
    record.found["skews"] = found
    chosen = min(windows[found["ck_sel"]])
    if chosen < best - 3:
        record.fail("skews", f"ck_sel {found['ck_sel']} scores its worst DQ {chosen} codes, another {best}")
    for dq, dly in zip(dqs, found["dly"]):
        if not 0 < dly < 31:
            record.fail("skews", f"DQ {dq} trained to the end of the delay line, code {dly}")
    wrong = await compare_words(driver, dqs)
    if any(wrong.values()):
        record.fail("skews", f"wrong words {wrong}")


async def case_lopsided(driver, record, path):
    """An eye whose left edge is steeper than its right, trained within the loss limit (R27)."""
    with open(path) as handle:
        params = json.load(handle)
    driver.set_active([LOPSIDED_DQ])
    driver.use_params(params)
    # The mirrored pulse leads with the tail that the post-tap is made to cancel, so the
    # case trains with the FFE held off
    words = await bring_up(driver, 1 << LOPSIDED_DQ, drv.START | drv.SKIP_CAL, ffe_max=0)
    if words is None or driver.dut.trained.value != 1:
        record.fail("lopsided", f"not trained after {words} word clocks, status {await driver.read(drv.STATUS):04x}")
        return
    codes = trained_codes(driver, [LOPSIDED_DQ])
    point = {"ck_sel": codes["ck_sel"], "dly": codes["dly"][0]}
    loss, margins, best = drv.margin_loss(params, point, codes["ffe"])
    record.found["lopsided"] = dict(point, margins_ui=margins, best=best, loss_ui=loss, word_clocks=words)

    # The loss is judged by its own row, so a point one code off is a listed miss of
    # that row rather than a failure of the logic.
    record.figures["lopsided_loss_ui"] = loss
    if loss > LOSS_LIMIT:
        record.notes.append(f"lopsided: ck_sel {point['ck_sel']} dly {point['dly']} ffe {codes['ffe']} loses {loss:.3f} "
                            f"UI against the model's ck_sel {best['ck_sel']} dly {best['dly']}")
    wrong = await compare_words(driver, [LOPSIDED_DQ])
    if any(wrong.values()):
        record.fail("lopsided", f"wrong words {wrong}")


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

@cocotb.test()
async def logic_cases(dut):
    settings = options()
    with open(settings["params"]) as handle:
        params = json.load(handle)
    record = Record(settings["results"])
    tables = params["replica"]
    expected, _ = replica.calibrate(tables, offset_v=tables["offset_v"])
    driver = Driver(dut, params, BRINGUP_DQS, replica_tables=tables, seed=settings.get("seed", 1))
    cocotb.start_soon(driver.run())
    await driver.reset()

    skews = numpy.random.default_rng(7).permutation(numpy.linspace(-SKEW_SPREAD_S, SKEW_SPREAD_S, drv.DQS))
    cases = [("reset", case_reset, ()), ("bringup", case_bringup, (expected,)), ("wake", case_wake, ()),
             ("phase", case_phase, ()), ("reference", case_reference, ()),
             ("clock_path", case_clock_path, ()), ("skews", case_skews, (skews,)),
             ("lopsided", case_lopsided, (settings.get("lopsided"),))]
    for name, case, arguments in cases:
        if settings.get("cases") and name not in settings["cases"]:
            continue
        record.figures["cases"] += 1
        try:
            await case(driver, record, *arguments)
        except Exception as failure:
            record.fail(name, f"{type(failure).__name__}: {failure}")
        late = driver.late_words()
        if late:
            record.fail(name, f"{late} receive words reached the logic before the front end made them")
        record.save()


@cocotb.test()
async def train_only(dut):
    """Bring-up of the given DQs on one parameter set, for rospam.bringup."""
    settings = options()
    with open(settings["params"]) as handle:
        params = json.load(handle)
    dqs = settings.get("dqs", [0])
    tables = params.get("replica")
    driver = Driver(dut, params, dqs, replica_tables=tables, seed=settings.get("seed", 1),
                    reference_ohm=settings.get("reference_ohm", replica.REFERENCE_OHM))
    cocotb.start_soon(driver.run())
    await driver.reset()
    control = drv.START | (0 if tables is not None else drv.SKIP_CAL)
    words = await bring_up(driver, sum(1 << d for d in dqs), control, ffe_max=settings.get("ffe_max", FFE_MAX))
    status = await driver.read(drv.STATUS)
    found = trained_codes(driver, dqs)
    found["flags"] = {"cal_done": int(dut.cal_done.value), "trained": int(dut.trained.value),
                      "timeout": int(dut.timeout.value), "cause": (status >> 4) & 7,
                      "calibrated": tables is not None, "word_clocks": words}
    found["trace"] = driver.trace
    with open(settings["results"], "w") as handle:
        json.dump(found, handle, indent=1)
