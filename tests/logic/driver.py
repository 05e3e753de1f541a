# ----------------------------------------------------------------------------
# driver.py    Front end on the logic's slice-side ports, once a word clock
# ----------------------------------------------------------------------------

import numpy
from cocotb.triggers import RisingEdge, Timer

from rospam import frontend, model, prbs

DQS      = 16
RX_PS    = 4000
DROP_PS  = 1000             # one slicer clock period, lost for each dropped edge
RESTART  = 2                # word clocks from wake to the receive clocks' restart
WATCH    = 6                # word clocks after a restart before late words count
TX_KEEP  = 512              # TX words kept for comparison

# Gray-coded PRBS7 levels for the front end's own eye scans
PATTERN = prbs.symbols(prbs.prbs7(2 * 127 * 8))

TRAINING = 3               # sequencer state while the trainer runs

# TX word of levels 3 and 0 in turn, which the probed DQ's neighbours send through the
# fine scans; a PRBS7 word never has eight zero LSBs
TOGGLE_MSB = 0x55
TOGGLE_LSB = 0x00

# The bring-up shifts each crosstalk response by the aggressors' source delay, which puts
# their pad crossings on the victim's; on the model's time axis aligned aggressors
# therefore launch with the victim.
ALIGNED_PHASE_S = 0.0

# Register map
CONTROL      = 0x00
STATUS       = 0x01
DQ_MASK      = 0x02
FRAMED       = 0x03
TRAIN_CONFIG = 0x04

# CONTROL bits
START      = 1
IDLE       = 2
SKIP_CAL   = 4
SKIP_TRAIN = 8

# Fields of codes_seen, lowest first: (name, width, per DQ)
FIELDS = [("ck_sel", 2, False), ("ffe", 2, False), ("zpu", 5, False), ("zpd", 5, False),
          ("trim1", 4, False), ("trim2", 4, False), ("cal_sel", 2, False), ("cal_swap", 1, False),
          ("idle", 1, False), ("bank_swap", 1, True), ("dly", 5, True), ("thr_lo", 12, True),
          ("thr_mid", 12, True), ("thr_hi", 12, True)]


def parse_codes(raw):
    codes, position = {}, 0
    for name, width, per_dq in FIELDS:
        if per_dq:
            block = (raw >> position) & ((1 << (width * DQS)) - 1)
            codes[name] = numpy.array([(block >> (width * d)) & ((1 << width) - 1) for d in range(DQS)])
            position += width * DQS
        else:
            codes[name] = (raw >> position) & ((1 << width) - 1)
            position += width
    return codes


def window_score(flags):
    """Longest run of passing codes, halved where it reaches either end of the line."""
    best = run = 0
    for code, flag in enumerate(flags):
        run = run + 1 if flag else 0
        if run > best:
            best, last = run, code
    cut = best and (last - best + 1 == 0 or last == len(flags) - 1)
    return best // 2 if cut else best


def margin_loss(params, point, ffe=0):
    """Smaller margin (UI) lost at a trained point against the model's best code.

    Both points' margins come from the model with aligned aggressors at the trained
    FFE code's weight. Returns (loss, margins at the point, the model's best point with
    its margins).
    """
    aligned = (ALIGNED_PHASE_S, ALIGNED_PHASE_S)
    weight = model.ffe_weight(params, ffe)
    best = model.eye_estimate(params, weight, aggressor_phases_s=aligned)["trained"]
    at_point = model.margins(params, point, weight, aggressor_phases_s=aligned)
    at_best = model.margins(params, best, weight, aggressor_phases_s=aligned)
    return min(at_best) - min(at_point), at_point, dict(best, margins=at_best)


def toggle_faults(entries):
    """Logged toggle words other than all sixteen DQs of the probed DQ's other parity."""
    parities = {parity: sum(1 << d for d in range(parity, DQS, 2)) for parity in (0, 1)}
    faults = []
    for word, probed, toggled in entries:
        if probed is None or toggled != parities[1 - probed % 2]:
            faults.append(f"word clock {word}: DQs {toggled:04x} toggled while probing DQ {probed}")
    return faults


def probed_pairs(active):
    """For each active DQ, the DQs served while the trainer probes it: itself and the next."""
    pairs = {}
    for place, dq in enumerate(active):
        following = active[(place + 1) % len(active)]
        pairs[int(dq)] = numpy.unique([dq, following])
    return pairs


def bank_codes(code):
    """Bank 0 and bank 1 threshold codes from one slicer's 12-bit field."""
    return [int(code) & 63, int(code) >> 6]


def signed_trim(code):
    return (code & 7) if code & 8 else -(code & 7)


class Driver:
    """Drives rx words, receive clocks and cal_out from the front end, and logs TX words."""

    def __init__(self, dut, params, active, skews_s=None, seed=1, replica_tables=None,
                 reference_ohm=150.0, phases_ps=None, clock_shift_s=0.0):
        self.dut = dut
        self.active = numpy.asarray(sorted(active))
        self.mask = sum(1 << int(d) for d in self.active)
        self.probed_pairs = probed_pairs(self.active)
        self.fe = frontend.FrontEnd(params, DQS, skews_s, seed, clock_shift_s, replica_tables=replica_tables,
                                    reference_ohm=reference_ohm, active=self.active)
        self.phase = numpy.array(phases_ps if phases_ps is not None else [1500 + 97 * d for d in range(DQS)],
                                 dtype=numpy.int64)
        self.word = 0
        self.next_group = None
        self.idle = False
        self.raw_codes = None
        self.codes = None
        self.cal_out = None
        self.events = {}
        self.plan = (0, False)
        self.watchers = []
        self.tx_msb = numpy.zeros((TX_KEEP, DQS), dtype=numpy.int64)
        self.tx_lsb = numpy.zeros((TX_KEEP, DQS), dtype=numpy.int64)
        self.tx_count = 0
        self.late_base = 0
        self.feeds = 0
        self.trace = []
        self.toggles = []

    # ------------------------------------------------------------------------
    # Start-up
    # ------------------------------------------------------------------------

    async def reset(self, words=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        self.apply_phases()
        dut.rx_runt.value = 0
        dut.rx_run.value = self.mask
        for _ in range(words):
            await RisingEdge(dut.clk_word)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_word)

    def apply_phases(self):
        packed = (self.phase & 0xFFFFFFFF).astype("<u4").tobytes()
        self.dut.rx_phase.value = int.from_bytes(packed, "little")

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk_word)
            self.step()

    # ------------------------------------------------------------------------
    # One word clock
    # ------------------------------------------------------------------------

    def step(self):
        dut = self.dut
        try:
            raw = dut.tx_seen.value.to_unsigned()
        except ValueError:
            raw = 0
        seen = numpy.frombuffer(raw.to_bytes(2 * DQS * 2, "little"), dtype="<u2").astype(numpy.int64)
        seen = seen.reshape(2, DQS)[::-1]                       # older word first
        msb, lsb = seen & 0xFF, seen >> 8
        self.fe.send(msb.T, lsb.T, idle=self.idle)
        self.log_toggles(msb, lsb)
        for k in range(2):
            self.tx_msb[self.tx_count % TX_KEEP] = msb[k]
            self.tx_lsb[self.tx_count % TX_KEEP] = lsb[k]
            self.tx_count += 1

        # Codes are unknown until the logic has seen its reset
        try:
            raw = dut.codes_seen.value.to_unsigned()
        except ValueError:
            self.word += 1
            return
        if raw != self.raw_codes:
            self.raw_codes, self.codes = raw, parse_codes(raw)
            self.trace.append(self.trace_row())
        codes = self.codes

        if codes["idle"] and not self.idle:
            self.idle = True
            self.at(RESTART, self.stop_clocks)
        elif not codes["idle"] and self.idle:
            self.idle = False
            self.at(RESTART, self.restart_clocks)

        if self.fe.replica is not None:
            answer = int(self.fe.compare(codes["cal_sel"], codes["cal_swap"], codes["zpu"], codes["zpd"],
                                         codes["trim1"], codes["trim2"]))
            if answer != self.cal_out:
                dut.cal_out.value = answer
                self.cal_out = answer

        if self.next_group is None:
            first = 0
            while not self.fe.receivable(first) and first < 64:
                first += 2
            if self.fe.receivable(first):
                self.next_group = first
                self.at(WATCH, self.watch)
        if self.next_group is not None and self.fe.receivable(self.next_group):
            words = self.fe.receive(codes, self.next_group, 2, self.serving())
            packed = words.astype(numpy.uint8).tobytes()
            dut.feed_data.value = int.from_bytes(packed, "little")
            dut.feed_first.value = self.next_group
            self.feeds += 1
            dut.feed_toggle.value = self.feeds & 1
            self.next_group += 2

        for action in self.events.pop(self.word, []):
            action()
        if self.watchers:
            lanes = tuple(int(str(signal.value).replace("x", "0").replace("X", "0").replace("z", "0")
                                  .replace("Z", "0"), 2) for signal in (dut.lanes_msb, dut.lanes_lsb))
            for watcher in list(self.watchers):
                watcher(self.word, lanes)
        self.word += 1

    def log_toggles(self, msb, lsb):
        """Word clock, probed DQ and the DQs that sent the toggle word, where any did."""
        toggled = ((msb == TOGGLE_MSB) & (lsb == TOGGLE_LSB)).any(axis=0)
        if toggled.any():
            training = self.dut.training.value.to_unsigned()
            probed = training & 15 if training >> 5 == TRAINING and training >> 4 & 1 else None
            self.toggles.append((self.word, probed, int(sum(1 << d for d in numpy.flatnonzero(toggled)))))

    def trace_row(self):
        """Codes of the first active DQ at this word clock, for the training trace."""
        codes, dq = self.codes, int(self.active[0])
        row = {"word": self.word, "dly": int(codes["dly"][dq]), "bank_swap": int(codes["bank_swap"][dq])}
        row.update({name: int(codes[name]) for name in ("zpu", "zpd", "ck_sel", "ffe")})
        row.update({name: signed_trim(int(codes[name])) for name in ("trim1", "trim2")})
        row.update({name: bank_codes(codes[name][dq]) for name in ("thr_lo", "thr_mid", "thr_hi")})
        return row

    def serving(self):
        """DQs whose words are computed this word clock.

        The trainer probes one DQ at a time and the others' lanes only hold, so while it
        runs only that DQ's words and the next one's are made; the others read level 0.
        """
        training = self.dut.training.value.to_unsigned()
        if training >> 5 == TRAINING and training >> 4 & 1:
            return self.probed_pairs.get(training & 15, self.active)
        return self.active

    def at(self, later, action):
        self.events.setdefault(self.word + later, []).append(action)

    # ------------------------------------------------------------------------
    # Receive clocks
    # ------------------------------------------------------------------------

    def watch(self):
        self.late_base = int(self.dut.feed_late.value)
        self.dut.rx_watch.value = self.mask

    def stop_clocks(self):
        self.dut.rx_watch.value = 0
        self.dut.rx_run.value = 0

    def restart_clocks(self):
        """Each dropped slicer clock edge delays rx_div's count, its clock and its words."""
        dropped, runt = self.plan
        for d in self.active:
            self.phase[d] += DROP_PS * dropped
            self.fe.offsets[d] += dropped
            while self.fe.offsets[d] >= frontend.SAMPLES:
                self.fe.offsets[d] -= frontend.SAMPLES
                self.phase[d] -= RX_PS
        self.apply_phases()
        self.dut.rx_runt.value = self.mask if runt else 0
        self.dut.rx_run.value = self.mask
        self.at(WATCH, self.watch)

    def set_active(self, active, skews_s=None):
        """DQs the front end drives, with new extra skews if given; the others' clocks stop."""
        self.active = numpy.asarray(sorted(active))
        self.mask = sum(1 << int(d) for d in self.active)
        self.probed_pairs = probed_pairs(self.active)
        self.fe.active = self.active
        if skews_s is not None:
            self.fe.skews = numpy.asarray(skews_s, dtype=float)
        self.fe.tables, self.fe.picked, self.fe.threshold_key = {}, None, None
        self.dut.rx_watch.value = 0
        self.dut.rx_run.value = self.mask
        self.at(WATCH, self.watch)

    def use_params(self, params, seed=1):
        """Another parameter set from here on; the symbols already sent stay in the record."""
        fresh = frontend.FrontEnd(params, DQS, self.fe.skews, seed, self.fe.clock_shift,
                                  replica_tables=self.fe.replica, reference_ohm=self.fe.reference_ohm,
                                  active=self.fe.active)
        for name in ("history", "sent", "start", "offsets"):
            setattr(fresh, name, getattr(self.fe, name))
        self.fe = fresh

    def windows_by_ck_sel(self, dqs, words=24):
        """Error-free delay codes of each DQ's mid slicers at ck_sel 0 to 3, without noise.

        A code counts if either bank order gives the sent PRBS7, as in the logic's scan.
        Returns (best worst-DQ score over ck_sel, {ck_sel: [score of each DQ]}), scored as
        the logic scores them.
        """
        quiet = frontend.FrontEnd(self.fe.params, DQS, self.fe.skews, noise=False, active=dqs,
                                  clock_shift_s=self.fe.clock_shift)
        levels = numpy.array([numpy.roll(PATTERN, 37 * d) for d in range(DQS)])
        bits = numpy.stack([levels >= 2, (levels == 1) | (levels == 2)], axis=-1).astype(numpy.int64)
        weights = 1 << numpy.arange(8)
        msb = (bits[..., 0].reshape(DQS, -1, 8) * weights).sum(-1)
        lsb = (bits[..., 1].reshape(DQS, -1, 8) * weights).sum(-1)
        quiet.send(msb, lsb)
        windows = {}
        for ck_sel in range(4):
            good = numpy.zeros((len(dqs), 32), dtype=bool)
            for dly in range(32):
                codes = {"ffe": 0, "ck_sel": ck_sel, "dly": numpy.full(DQS, dly),
                         "thr_lo": numpy.full(DQS, 32 * 65), "thr_mid": numpy.full(DQS, 32 * 65),
                         "thr_hi": numpy.full(DQS, 32 * 65)}
                mid = quiet.receive(codes, 8, words, numpy.asarray(dqs))[dqs, :, 1]
                bank0 = (mid[..., None] >> numpy.arange(4)) & 1
                bank1 = (mid[..., None] >> numpy.arange(4, 8)) & 1
                for order in ((bank0, bank1), (bank1, bank0)):
                    stream = numpy.stack(order, axis=-1).reshape(len(dqs), -1)
                    wrong = (stream[:, 7:] != (stream[:, :-7] ^ stream[:, 1:-6])).any(axis=1)
                    good[:, dly] |= ~wrong
            windows[ck_sel] = [window_score(row) for row in good]
        return max(min(values) for values in windows.values()), windows

    def late_words(self):
        return int(self.dut.feed_late.value) - self.late_base

    # ------------------------------------------------------------------------
    # Registers and waits
    # ------------------------------------------------------------------------

    async def write(self, address, value):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_word)
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        return self.dut.reg_rdata.value.to_unsigned()

    async def wait_words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)

    async def until(self, condition, limit):
        """Word clocks until condition() holds, or None after limit."""
        for count in range(limit):
            await RisingEdge(self.dut.clk_word)
            if condition():
                return count + 1
        return None

    # ------------------------------------------------------------------------
    # Received words against the sent ones
    # ------------------------------------------------------------------------

    def sent_pair(self, first):
        """TX words first and first + 1 of every DQ as 16-symbol msb and lsb words."""
        a, b = first % TX_KEEP, (first + 1) % TX_KEEP
        return self.tx_msb[a] | (self.tx_msb[b] << 8), self.tx_lsb[a] | (self.tx_lsb[b] << 8)

    def record(self):
        """Starts logging every aligned word with the TX word count at that moment."""
        log = []

        def keep(word, lanes):
            if lanes is None:
                return
            msb = numpy.frombuffer(lanes[0].to_bytes(2 * DQS, "little"), dtype="<u2").astype(numpy.int64)
            lsb = numpy.frombuffer(lanes[1].to_bytes(2 * DQS, "little"), dtype="<u2").astype(numpy.int64)
            log.append((word, self.tx_count, msb.copy(), lsb.copy()))

        self.watchers.append(keep)
        return log, keep


def matching(driver, log, dq, tail=8):
    """Per logged word, whether it equals the sent pair at the latency of the last words.

    Returns (latency in TX words or None, list of booleans).
    """
    if len(log) < tail:
        return None, [False] * len(log)
    for lag in range(4, 4 * 16):
        good = True
        for word, count, msb, lsb in log[-tail:]:
            first = count - lag
            if first < 0 or count - first > TX_KEEP - 4:
                good = False
                break
            sent_msb, sent_lsb = driver.sent_pair(first)
            if msb[dq] != sent_msb[dq] or lsb[dq] != sent_lsb[dq]:
                good = False
                break
        if good:
            flags = []
            for word, count, msb, lsb in log:
                sent_msb, sent_lsb = driver.sent_pair(count - lag)
                flags.append(bool(msb[dq] == sent_msb[dq] and lsb[dq] == sent_lsb[dq]))
            return lag, flags
    return None, [False] * len(log)
