# ----------------------------------------------------------------------------
# frontend.py    Model front end driving the logic's slice-side ports
# ----------------------------------------------------------------------------

import math

import numpy

from rospam import model, replica

SLICERS    = model.SLICERS
BANKS      = 2
CK_SELS    = model.CLOCK_PHASES
DELAYS     = model.DELAY_CODES
SAMPLES    = 4                    # each bank's decisions in one receive word
WIDEN      = 2                    # symbols a one-sample wrap moves the cursors
RECORD     = 16384                # symbols held for each DQ
KEEP       = 1024                 # symbols carried over when the record is rebased
IDLE_LEVEL = 1.5                  # undriven line, in level steps, held near VDD / 2


class FrontEndError(ValueError):
    pass


def unpack_words(words):
    """8-bit words, bit 0 first, to a (..., 8) array of bits."""
    words = numpy.asarray(words, dtype=numpy.int64)
    return (words[..., None] >> numpy.arange(8)) & 1


def gray_levels(msb, lsb):
    """Levels 0 to 3 from Gray bit pairs: 00, 01, 11, 10."""
    msb, lsb = numpy.asarray(msb), numpy.asarray(lsb)
    return numpy.where(msb == 1, 3 - lsb, lsb).astype(int)


class FrontEnd:
    """Received decisions of 16 DQs and cal_cmp's answer at one parameter set.

    Each DQ is a victim of its two neighbours (one for the edge DQs) and may have its own
    extra skew, which delays its data against the shared forwarded clock. Sample n of
    bank b of DQ d is taken at instant_b + 2 UI n - skew_d, and one receive word of the DQ
    carries samples 4 g + offset_d .. 4 g + offset_d + 3 of both banks. Aggressor a of
    every DQ (the lower neighbour, then the upper) launches aggressor_phases_s[a] after
    its victim, as in the model; left out, the parameter set's entry of that name is
    taken, and without one the byte has no skew.
    """

    def __init__(self, params, dqs=16, skews_s=None, seed=1, clock_shift_s=0.0, noise=True,
                 replica_tables=None, reference_ohm=replica.REFERENCE_OHM, active=None, aggressor_phases_s=None):
        self.params = model.load(params)
        if aggressor_phases_s is None:
            aggressor_phases_s = self.params.get("aggressor_phases_s", (0.0, 0.0))
        try:
            self.launches = model.aggressor_launches(aggressor_phases_s)
        except model.ModelError as failure:
            raise FrontEndError(str(failure)) from None
        self.dqs = dqs
        self.active = numpy.arange(dqs) if active is None else numpy.asarray(sorted(active))
        self.unit = self.params["unit_interval_s"]
        self.skews = numpy.zeros(dqs) if skews_s is None else numpy.asarray(skews_s, dtype=float)
        if self.skews.shape != (dqs,):
            raise FrontEndError(f"skews_s must hold {dqs} values")
        self.clock_shift = float(clock_shift_s)
        self.noise = noise
        self.rng = numpy.random.default_rng(seed)
        self.offsets = numpy.zeros(dqs, dtype=int)
        self.replica = replica_tables
        self.reference_ohm = reference_ohm
        self.compared = {}

        # Drive of each symbol of every (msb, lsb) word pair, in level steps
        steps = numpy.concatenate([[0.0], self.params["level_steps"]])
        pairs = numpy.arange(1 << 16)
        self.word_table = steps[gray_levels(unpack_words(pairs & 0xFF), unpack_words(pairs >> 8))]
        self.history = numpy.zeros((dqs + 1, RECORD))
        self.sent = 0
        self.start = 0
        self.static = {}
        self.gathers = {}
        self.neighbours = numpy.array([[d - 1 if d > 0 else dqs, d + 1 if d < dqs - 1 else dqs]
                                       for d in range(dqs)])

        thresholds = self.params["thresholds"]
        self.threshold_offset = numpy.array([thresholds[name]["offset_v"] for name in SLICERS])
        self.threshold_step = numpy.array([thresholds[name]["step_v"] for name in SLICERS])
        self.slicer_offset = numpy.array([thresholds["slicer_offset_v"][name] for name in SLICERS])
        # Cursors from one UI before the sample: phases in [UI, 2 UI) see the next symbol
        self.taps = math.ceil(self.params["pulse_v"].size * self.params["step_s"] / self.unit) + 3
        self.cursor = numpy.arange(self.taps) - 1
        self.tables = {}
        self.picked = None
        self.threshold_key = None

    # ------------------------------------------------------------------------
    # Sampled responses
    # ------------------------------------------------------------------------

    def instants(self):
        """Sampling instant of every bank, slicer, ck_sel and delay code.

        The clock edge is taken modulo 2 UI and each slicer's aperture added after, so the
        three slicers of a bank decide on the same edge and land in the same sample, as
        their deserialisers capture them. A clock shift moves the edges before the
        reduction, as a change of rise_s and fall_s in the parameter set would.
        """
        clock = self.params["clock"]
        edges = [(clock["rise_s"], clock["delay_rise_s"]), (clock["fall_s"], clock["delay_fall_s"])]
        aperture = numpy.array([clock["aperture_s"][name] for name in SLICERS]).T      # (bank, slicer)
        moments = numpy.empty((BANKS, len(SLICERS), CK_SELS, DELAYS))
        for bank, (edge, delay) in enumerate(edges):
            clocked = numpy.mod(edge + self.clock_shift + clock["phase_shift_s"][:, None] + delay[None, :],
                                2 * self.unit)
            moments[bank] = clocked[None] + aperture[bank, :, None, None]
        return moments

    def _response(self, values, t):
        grid = numpy.arange(values.size) * self.params["step_s"]
        return numpy.interp(t, grid, values, left=0.0, right=0.0)

    def _launched(self, values, t, weight):
        return (1 - weight) * self._response(values, t) - weight * self._response(values, t - self.unit)

    def _every_slot(self, values, t):
        phase = numpy.mod(t, self.unit)
        total = numpy.zeros(numpy.shape(t))
        for j in range(math.ceil(values.size * self.params["step_s"] / self.unit) + 1):
            total += self._response(values, phase + j * self.unit)
        return total

    def table(self, ffe):
        """Cursors of every DQ at every sampling point for one FFE code, built once."""
        if ffe in self.tables:
            return self.tables[ffe]
        weight = model.ffe_weight(self.params, ffe)
        moments = numpy.zeros((self.dqs,) + self.instants().shape)
        moments[self.active] = self.instants()[None] - self.skews[self.active, None, None, None, None]
        wraps = numpy.floor(moments / (2 * self.unit)).astype(int)
        phase = moments - wraps * 2 * self.unit
        t = phase[..., None] + self.cursor * self.unit
        slope = 0.5e-12

        pulse, fext = self.params["pulse_v"], self.params["fext_v"]
        victim = self._launched(pulse, t, weight)
        victim_slope = (self._launched(pulse, t + slope, weight) - self._launched(pulse, t - slope, weight)) / (2 * slope)
        late = [t - self.launches[a] for a in range(2)]
        aggressor = numpy.stack([self._launched(fext[a], late[a], weight) for a in range(2)], axis=-2)
        aggressor_slope = numpy.stack([(self._launched(fext[a], late[a] + slope, weight)
                                        - self._launched(fext[a], late[a] - slope, weight)) / (2 * slope)
                                       for a in range(2)], axis=-2)

        # The FFE's constant: 3 w times each stream's every-slot sum, for the streams present
        constant = 3 * weight * self._every_slot(pulse, phase)
        present = (self.neighbours != self.dqs).astype(float)
        for a in range(2):
            constant = constant + 3 * weight * present[:, a, None, None, None, None] * self._every_slot(
                fext[a], phase - self.launches[a])

        # A wrap of one sample moves each cursor by two symbols, so the wrap is folded
        # into cursors that reach WIDEN symbols further each way.
        if numpy.abs(wraps).max() > 1:
            raise FrontEndError("clock shift and skews must keep each instant within one pair of 2 UI")
        folded = {}
        for name, values in (("victim", victim), ("victim_slope", victim_slope),
                             ("aggressor", aggressor), ("aggressor_slope", aggressor_slope)):
            wide = numpy.zeros(values.shape[:-1] + (self.taps + 2 * WIDEN,))
            for wrap in (-1, 0, 1):
                chosen = wraps == wrap
                if values.ndim == 7:
                    chosen = chosen[..., None]
                place = WIDEN - 2 * wrap
                wide[..., place:place + self.taps] += numpy.where(chosen[..., None], values, 0.0)
            folded[name] = wide
        # Victim and both aggressors side by side, voltage and slope, for one product
        streams = [folded["victim"], folded["aggressor"][..., 0, :], folded["aggressor"][..., 1, :]]
        slopes = [folded["victim_slope"], folded["aggressor_slope"][..., 0, :],
                  folded["aggressor_slope"][..., 1, :]]
        joined = numpy.stack([numpy.concatenate(streams, axis=-1), numpy.concatenate(slopes, axis=-1)], axis=-2)
        self.tables[ffe] = {"cursors": joined, "constant": constant}
        return self.tables[ffe]

    # ------------------------------------------------------------------------
    # Transmit side
    # ------------------------------------------------------------------------

    def send(self, msb_words, lsb_words, idle=False):
        """One or more 8-symbol TX words of every DQ, shape (dqs,) or (dqs, words)."""
        msb = numpy.asarray(msb_words, dtype=numpy.int64)
        lsb = numpy.asarray(lsb_words, dtype=numpy.int64)
        if msb.shape[0] != self.dqs or msb.shape != lsb.shape:
            raise FrontEndError(f"TX words must be given for all {self.dqs} DQs")
        if idle:
            symbols = numpy.full((self.dqs, msb.size // self.dqs * 8), IDLE_LEVEL)
        else:
            symbols = self.word_table[msb | (lsb << 8)].reshape(self.dqs, -1)
        count = symbols.shape[1]
        if self.sent + count - self.start > self.history.shape[1]:
            self._rebase()
        first = self.sent - self.start
        self.history[:self.dqs, first:first + count] = symbols
        self.sent += count

    def _rebase(self):
        """Keep the last KEEP symbols at the front of the buffer."""
        keep = self.history[:, self.sent - self.start - KEEP:self.sent - self.start].copy()
        self.history[:] = 0.0
        self.history[:, :KEEP] = keep
        self.start = self.sent - KEEP

    # ------------------------------------------------------------------------
    # Receive side
    # ------------------------------------------------------------------------

    def sampled(self, codes, first, count, active=None):
        """Slicer-input voltages and their slopes, shape (n, banks, slicers, count).

        Sample first[d] + j of each active DQ, j = 0 .. count - 1. Symbols not yet sent
        read as level 0 in the model; here they are an error.
        """
        dqs = numpy.arange(self.dqs) if active is None else numpy.asarray(active)

        # Symbols 2 n - cursor, for the widened cursors, of the DQ and its aggressors,
        # gathered at once as (n, 3 taps, count)
        rows, offsets, last = self._gather(dqs, count)
        base = 2 * numpy.asarray(first)[dqs] - (int(self.cursor[-1]) + WIDEN)
        if (base + last >= self.sent).any() or (base < self.start).any():
            raise FrontEndError("a sample needs symbols outside the kept record")
        windows = self.history[rows, (base - self.start)[:, None, None, None] + offsets]
        windows = windows.reshape(len(dqs), -1, count)
        joined, constant = self._picked(int(codes["ffe"]), int(codes["ck_sel"]), dqs, codes["dly"])
        product = numpy.matmul(joined, windows).reshape(len(dqs), BANKS, len(SLICERS), 2, count)
        volts = product[:, :, :, 0] + constant
        slope = product[:, :, :, 1]
        return volts, slope

    def shift_clock(self, clock_shift_s):
        """Moves every sampling instant, as a change of the clock path's delay would."""
        self.clock_shift = float(clock_shift_s)
        self.tables, self.picked = {}, None

    def receivable(self, first_group, groups=2):
        """Whether every active DQ's samples of these groups need only symbols already sent."""
        reach = int(self.cursor[-1]) + WIDEN
        span = self._gather(self.active, groups * SAMPLES)[2]
        offsets = self.offsets[self.active]
        low = 2 * (SAMPLES * first_group + int(offsets.min())) - reach
        high = 2 * (SAMPLES * first_group + int(offsets.max())) - reach + span
        return low >= self.start and high < self.sent

    def _picked(self, ffe, ck_sel, dqs, codes_dly):
        """Cursors and constants at the present codes, kept while the codes hold."""
        codes_dly = numpy.asarray(codes_dly)
        key = (ffe, ck_sel, dqs.tobytes(), codes_dly.tobytes())
        if self.picked is None or self.picked[0] != key:
            dly = codes_dly[dqs]
            cursors = self.table(ffe)
            joined = cursors["cursors"][dqs, :, :, ck_sel, dly]
            constant = cursors["constant"][dqs, :, :, ck_sel, dly][..., None] + self.params["baseline_v"]
            self.picked = (key, joined.reshape(len(dqs), -1, joined.shape[-1]), constant)
        return self.picked[1], self.picked[2]

    def _windows(self, count):
        """Offsets into a DQ's symbol block: [sample, widened cursor]."""
        if count not in self.static:
            cursor = numpy.arange(int(self.cursor[0]) - WIDEN, int(self.cursor[-1]) + WIDEN + 1)
            self.static[count] = 2 * numpy.arange(count)[:, None] - cursor[None, :] + int(cursor[-1])
        return self.static[count]

    def _gather(self, dqs, count):
        """Row and offset indices that gather (n, 3, taps, count) symbols, kept per DQ set."""
        key = (dqs.tobytes(), count)
        if key not in self.gathers:
            static = self._windows(count)
            rows = numpy.concatenate([dqs[:, None], self.neighbours[dqs]], axis=1)   # own, aggressors
            self.gathers[key] = (rows[:, :, None, None], static.T[None, None], int(static.max()))
        return self.gathers[key]

    def thresholds(self, codes, dqs):
        """Threshold volts (n, banks, slicers, 1) from the 12-bit codes of each slicer."""
        arrays = [numpy.asarray(codes[f"thr_{name}"]) for name in ("lo", "mid", "hi")]
        key = b"".join(array.tobytes() for array in arrays) + dqs.tobytes()
        if key != self.threshold_key:
            packed = numpy.stack([array[dqs] for array in arrays], axis=-1)
            code = numpy.stack([packed & 63, packed >> 6], axis=1)             # (n, banks, slicers)
            volts = self.threshold_offset.T[None] + self.threshold_step.T[None] * code
            self.threshold_key, self.threshold_volts = key, (volts + self.slicer_offset.T[None])[..., None]
        return self.threshold_volts

    def receive(self, codes, first_group, groups=2, active=None):
        """Receive words of groups first_group .. first_group + groups - 1.

        Returns an int array (dqs, groups, 3) of (lo, mid, hi) words, bits 3:0 bank 0's
        decisions in time order and bits 7:4 bank 1's. DQs outside active read 0. Clock
        and data jitter, each jitter_rms_s, move a bank's sample along the waveform's
        slope, and each slicer adds its own Gaussian noise.
        """
        dqs = numpy.arange(self.dqs) if active is None else numpy.asarray(active)
        count = groups * SAMPLES
        volts, slope = self.sampled(codes, SAMPLES * first_group + self.offsets, count, dqs)
        if self.noise:
            jitter = self.rng.normal(0.0, math.sqrt(2) * self.params["noise"]["jitter_rms_s"],
                                     size=(len(dqs), BANKS, 1, count))
            volts = volts + jitter * slope
            volts = volts + self.rng.normal(0.0, self.params["noise"]["slicer_noise_v"], size=volts.shape)
        decided = volts > self.thresholds(codes, dqs)                        # (n, b, s, samples)
        decided = decided.reshape(len(dqs), BANKS, len(SLICERS), groups, SAMPLES)
        bits = decided.transpose(0, 3, 2, 1, 4).reshape(len(dqs), groups, len(SLICERS), BANKS * SAMPLES)
        result = numpy.zeros((self.dqs, groups, len(SLICERS)), dtype=numpy.uint8)
        result[dqs] = numpy.packbits(bits, axis=-1, bitorder="little")[..., 0]
        return result

    # ------------------------------------------------------------------------
    # Calibration comparator
    # ------------------------------------------------------------------------

    def compare(self, cal_sel, cal_swap, zpu, zpd, trim1, trim2):
        """cal_out for the logic's codes; the trims arrive as the pre-driver reads them."""
        if self.replica is None:
            raise FrontEndError("no replica tables: the parameter set holds no 'replica' entry")
        signed = [(code & 7) if code & 8 else -(code & 7) for code in (trim1, trim2)]
        key = (cal_sel, zpu, zpd, *signed)
        if key not in self.compared:
            self.compared[key] = replica.compare_volts(self.replica, cal_sel, zpu, zpd, *signed,
                                                       reference_ohm=self.reference_ohm)
        volts = self.compared[key]
        return ((-volts if cal_swap else volts) + self.replica["offset_v"]) > 0
