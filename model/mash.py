import numpy as np

STAGES = 3
WARMUP = 16                    # steps before a cycle is timed
D_CENTRE = 20                  # eighths, centre of the retimer's 0..39
D_MAX = 39
OFFSET_LIMIT = 63              # offset steps each way that the shaped requantizer takes
RECENTRE_CYCLES = 4            # divider cycles for each eighth of re-centring
OFFSET_UNITS = 1024            # offset steps per period
EIGHTH_OFFSET_STEPS = OFFSET_UNITS // 8


def modulus(n, a=0):
    if n < 2 or a < 0 or a >= (1 << (n - 1)):
        raise ValueError(f"no modulator with n = {n}, a = {a}")
    return (1 << n) - a


# MODULATOR

class Mash111:
    """Three error-feedback stages of n bits, each feeding its carry back
    through a*z^-1, which makes the modulus 2^n - a. The carry is
    floor(v / 2^n), which reaches 2 in stages 2 and 3 when a > 1. With a = 0
    this is the conventional MASH 1-1-1 of modulus 2^n."""

    def __init__(self, n, a=0, seed=(0, 0, 0)):
        self.n = n
        self.a = a
        self.modulus = modulus(n, a)
        if len(seed) != STAGES or any(s < 0 or s >= (1 << n) for s in seed):
            raise ValueError(f"seed {seed} does not fit {n}-bit accumulators")
        self.acc = list(seed)
        self.carry_last = [0] * STAGES
        self.carry3_before_last = 0

    def state(self):
        return (*self.acc, *self.carry_last, self.carry3_before_last)

    def step(self, x):
        if x < 0 or x >= self.modulus:
            raise ValueError(f"input {x} outside 0..{self.modulus - 1}")

        # stage i: v = x + s + a c[k-1], c = floor(v / 2^n), s = v mod 2^n
        carry = [0] * STAGES
        stage_input = x
        for i in range(STAGES):
            v = stage_input + self.acc[i] + self.a * self.carry_last[i]
            carry[i] = v >> self.n
            self.acc[i] = v & ((1 << self.n) - 1)
            stage_input = self.acc[i]

        # y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
        c1, c2, c3 = carry
        y = (c1 + c2 - self.carry_last[1]
             + c3 - 2 * self.carry_last[2] + self.carry3_before_last)

        self.carry3_before_last = self.carry_last[2]
        self.carry_last = carry
        return y


def output(n, a, x, steps, seed=(0, 0, 0)):
    mash = Mash111(n, a, seed)
    return np.array([mash.step(x) for _ in range(steps)], dtype=np.int64)


def cycle_length(n, a, x, seed=(0, 0, 0), warmup=WARMUP, limit=None):
    """Period of the state that the seed leads into. The first steps are
    skipped because the state can take a few steps to reach its cycle.
    Returns None past the limit."""
    mash = Mash111(n, a, seed)
    for _ in range(warmup):
        mash.step(x)
    start = mash.state()
    count = 0
    while True:
        mash.step(x)
        count += 1
        if mash.state() == start:
            return count
        if limit is not None and count >= limit:
            return None


def guaranteed_cycle(n, a):
    """Cycle length (2^n - a)^3 of the HK-MASH 1-1-1 for every input
    0 < K < M when 2^n - a is prime. "An Introduction to Digital Delta-Sigma
    Modulators" (M. P. Kennedy), slide "Deterministic approaches:
    Architecture", gives it for n = 9, a = 3 as 509^3."""
    return modulus(n, a) ** STAGES


def is_prime(value):
    if value < 2:
        return False
    factor = 2
    while factor * factor <= value:
        if value % factor == 0:
            return False
        factor += 1
    return True


# RUNNING SUM

def running_sum(y, k_word, m):
    """M * e_j, where e_j = sum over i <= j of (y_i - K/M), in units of 1/M."""
    y = np.asarray(y, dtype=np.int64)
    steps = np.arange(1, len(y) + 1, dtype=np.int64)
    return m * np.cumsum(y) - steps * k_word


# FIRST-ORDER REQUANTIZER

class Requantizer:
    """D = D_CENTRE - 8 e + offset, in eighths of a period, rounded down with
    first-order error feedback. The residue is kept in units of 1/(128 M)
    of an eighth, so e (in 1/M) and the offset (in 1/1024 period) add
    exactly. step returns the word, D less its target in 1/(1024 M) period,
    and the clamp flag."""

    def __init__(self, m, centre=D_CENTRE, d_max=D_MAX):
        self.m = m
        self.centre = centre
        self.d_max = d_max
        self.unit = EIGHTH_OFFSET_STEPS * m          # residue steps per eighth
        self.residue = 0

    def step(self, e_units, offset=0):
        target = (self.centre * self.unit - 8 * EIGHTH_OFFSET_STEPS * e_units
                  + offset * self.m)
        total = target + self.residue
        word = total // self.unit
        if word < 0 or word > self.d_max:
            # A clamped word drops its residue, so an excursion cannot wind
            # up the error feedback.
            self.residue = 0
            word = min(max(word, 0), self.d_max)
            return word, word * self.unit - target, True
        self.residue = total - word * self.unit
        return word, word * self.unit - target, False


def requantize(e_units, m, offsets=None, centre=D_CENTRE):
    """Words, residues and clamp flags of the first-order requantizer for a
    sequence of M * e values."""
    e_units = np.asarray(e_units, dtype=np.int64)
    if offsets is None:
        offsets = np.zeros(len(e_units), dtype=np.int64)
    offsets = np.asarray(offsets, dtype=np.int64)
    if offsets.shape != e_units.shape:
        raise ValueError("offsets and e differ in length")
    requantizer = Requantizer(m, centre)
    words = np.zeros(len(e_units), dtype=np.int64)
    residues = np.zeros(len(e_units), dtype=np.int64)
    saturated = np.zeros(len(e_units), dtype=bool)
    for index, (e_value, offset) in enumerate(zip(e_units.tolist(), offsets.tolist())):
        words[index], residues[index], saturated[index] = requantizer.step(e_value, offset)
    return words, residues, saturated


def first_order_chain(y, k_word, m, offsets=None):
    """The first-order requantizer as the RTL clocks it: each clock after
    the first adds one y, and every clock returns (M e, D, residue,
    saturated). K = 0 clears it to the centre."""
    y = np.asarray(y, dtype=np.int64)
    if k_word == 0:
        zeros = np.zeros(len(y), dtype=np.int64)
        return zeros, zeros + D_CENTRE, zeros, np.zeros(len(y), dtype=bool)
    # The first y is the pipeline's fill and stays out of the sum.
    e_units = np.concatenate(([0], running_sum(y[1:], k_word, m)))[:len(y)]
    words, residues, saturated = requantize(e_units, m, offsets)
    return e_units, words, residues, saturated


# FRACTION PATH

GRID = 16                      # fine grid steps per eighth
LEVEL_UNITS = 128              # table and quantizer units per eighth, 1/1024 period
LEVEL_LIMIT = 63
MAIN_DELAY = 2
FINE_DELAY = 3
NINT_DELAY = 6
FILL_CYCLES = 7                # divider cycles at N_int after reset, D at its centre
LFSR_BITS = 23                 # x^23 + x^18 + 1
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x2D5A3F
DITHER_TAPS = (0, 5, 10, 15, 20)   # LFSR bits of the dither, 0..31 in 1/128 eighth


class PipelinedMash:
    """hkmash_core clock by clock: one register between stages, a step that
    is not valid clears its stage, y is registered."""

    def __init__(self, n=20, a=3):
        self.n, self.a = n, a
        self.mask = (1 << n) - 1
        self.acc = [0] * STAGES
        self.carry_last = [0] * STAGES
        self.valid_last = [False] * STAGES
        self.carry1_delayed = self.carry2_before_last = self.carry3_before_last = 0
        self.y = 0

    @property
    def y_valid(self):
        return self.valid_last[-1]

    def clock(self, valid, x):
        inputs = [x, self.acc[0], self.acc[1]]
        valids = [valid, self.valid_last[0], self.valid_last[1]]
        sums = [inputs[i] + self.acc[i] + self.a * self.carry_last[i] for i in range(STAGES)]
        carry = [value >> self.n for value in sums]
        y_next = (self.carry1_delayed + self.carry_last[1] - self.carry2_before_last
                  + carry[2] - 2 * self.carry_last[2] + self.carry3_before_last)
        carry1, carry2 = self.carry_last[0], self.carry_last[1]
        if valids[2]:
            self.carry3_before_last, self.y = self.carry_last[2], y_next
        else:
            self.carry3_before_last, self.y = 0, 0
        for i in range(STAGES):
            if valids[i]:
                self.acc[i], self.carry_last[i], self.valid_last[i] = sums[i] & self.mask, carry[i], True
            else:
                self.acc[i], self.carry_last[i], self.valid_last[i] = 0, 0, False
        self.carry1_delayed, self.carry2_before_last = carry1, carry2


def signed_bits(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def fine_split(k_word, m):
    """128 K = coarse M + fine: whole and remaining fine-grid steps a cycle."""
    return divmod(GRID * 8 * k_word, m)


class TapRequantizer:
    """requantizer clock by clock. The phase T runs on the fine grid, u = T
    - 2 q1 + q2 (+ debt) is quantized to the nearer of the calibrated levels
    P + tau(P) around it, and D = D_CENTRE + P - 8 C. Levels, tau and q are
    in 1/128 eighth, the residue in 1/(128 M) eighth. T and the residue also
    take the second difference of an LFSR dither, which breaks idle tones at
    words such as K/M = 1/6 and keeps the residue shaped."""

    PHASE_BITS = 14

    def __init__(self, m, centre=D_CENTRE, d_max=D_MAX):
        self.m, self.centre, self.d_max = m, centre, d_max
        self.lfsr = LFSR_SEED
        self.dither1 = self.dither2 = self.shaped_word = self.shaped_residue = 0
        self.phase_valid = False
        self.phase = self.phase_ahead = self.error = self.debt = self.count = self.debt_word = 0
        self.word_valid = False
        self.position = self.position_step = self.q1 = self.q2 = self.q3 = 0
        self.error_word = self.debt_residue = 0
        self.tau = [0] * 8
        self.pair = [0] * 8
        self.track = centre
        self.d = centre
        self.tap = centre % 8
        self.residue = 0
        self.usable = self.saturated = False

    def dither(self):
        return sum(((self.lfsr >> tap) & 1) << i for i, tap in enumerate(DITHER_TAPS))

    def clock(self, coarse, fine, w, w_valid, y, level):
        mask = (1 << self.PHASE_BITS) - 1

        # PHASE
        debt_base = self.debt if self.phase_valid else self.d - self.centre
        debt_next, count_next = debt_base, 0
        if debt_base:
            count_next = self.count + 1 if self.phase_valid else 1
            if self.phase_valid and self.count == RECENTRE_CYCLES - 1:
                debt_next = debt_base - (1 if debt_base > 0 else -1)
                count_next = 0
        phase_next = (self.phase + 8 * (coarse + w)) & mask
        q_before = self.q1 if self.phase_valid else 0
        dither = self.dither()
        shaped_next = dither - 2 * self.dither1 + self.dither2

        # QUANTIZER
        u = (self.phase_ahead - 2 * self.q1) & mask
        floor_u, part = u >> 7, u & 127
        t = floor_u & 7
        upper = 2 * part > 128 + self.pair[t]
        position_next = (floor_u + int(upper)) & 127
        q = 128 + self.tau[(t + 1) & 7] - part if upper else self.tau[t] - part

        # WORD
        track_next = self.track + self.position_step - 8 * y
        realized = ((self.q1 - 2 * self.q2 + self.q3) * self.m + 8 * self.error_word
                    + self.debt_residue * self.m * LEVEL_UNITS + self.shaped_residue * self.m)

        if not self.word_valid:
            self.track = self.centre
            self.residue = (self.d - self.centre) * self.m * LEVEL_UNITS
            self.usable = self.saturated = False
        else:
            self.track = track_next
            self.d = min(max(track_next, 0), self.d_max)
            self.tap = track_next % 8
            self.residue = realized
            self.saturated = not 0 <= track_next <= self.d_max
            self.usable = not self.saturated and self.debt_residue == 0

        rotated = [level[(i + self.centre) % 8] for i in range(8)]
        if not self.phase_valid:
            self.word_valid = False
            self.position = self.position_step = self.q1 = self.q2 = self.q3 = 0
            self.error_word = self.debt_residue = self.shaped_residue = 0
        else:
            self.word_valid = True
            self.position_step = signed_bits(position_next - self.position, 7)
            self.position = position_next
            self.q1, self.q2, self.q3 = q, self.q1, self.q2
            self.error_word, self.debt_residue = self.error, self.debt_word
            self.shaped_residue = self.shaped_word
        self.tau = rotated
        self.pair = [rotated[i] + rotated[(i + 1) % 8] for i in range(8)]

        if not w_valid:
            self.lfsr = LFSR_SEED
            self.phase_valid = False
            self.phase = self.phase_ahead = self.error = self.debt = self.count = self.debt_word = 0
            self.dither1 = self.dither2 = self.shaped_word = 0
        else:
            feedback = ((self.lfsr >> LFSR_TAPS[0]) ^ (self.lfsr >> LFSR_TAPS[1])) & 1
            self.lfsr = ((self.lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)
            self.phase_valid = True
            self.phase = phase_next
            self.phase_ahead = (phase_next + q_before + LEVEL_UNITS * debt_next + shaped_next) & mask
            self.dither1, self.dither2, self.shaped_word = dither, self.dither1, shaped_next
            self.error += self.m * w - fine
            self.debt = self.debt_word = debt_next
            self.count = count_next


class PhaseTable:
    """phase_cal clock by clock: entries in 2^-fraction of 1/1024 period,
    positive for a late tap, updated two edges after the word's sample."""

    def __init__(self, m, preset=(0,) * 8, fraction=10, limit=LEVEL_LIMIT, fine_step=1, coarse_step=8,
                 centre_fraction=4, centre_fine=1, centre_coarse=4, gear_top=2, gear_updates=128):
        self.m, self.fraction, self.limit = m, fraction, limit
        self.fine_step, self.coarse_step = fine_step, coarse_step
        self.gear_top, self.gear_updates = gear_top, gear_updates
        self.gear = self.gear_count = 0
        self.centre_fraction, self.centre_fine, self.centre_coarse = centre_fraction, centre_fine, centre_coarse
        self.entries = [min(max(value, -limit), limit) << fraction for value in preset]
        self.common = 0
        self.centre = 0
        self.tap_word = self.gate_word = self.tap_sample = self.gate_sample = self.late_sample = 0

    def levels(self):
        return [(entry + (1 << (self.fraction - 1))) >> self.fraction for entry in self.entries]

    def blocked(self, tap, change):
        """Whether an entry lies within the largest step of its limit and would move towards it."""
        own = tap == self.tap_sample
        bound = (self.limit << self.fraction) - (7 if own else 1) * 16 * self.coarse_step
        move = change if own else -change
        return (move > 0 and self.entries[tap] > bound) or (move < 0 and self.entries[tap] < -bound)

    def shift_gear(self, coarse):
        """After a coarse update the fine step starts at 2^gear_top times its size and halves after
        gear_updates updates, then after twice as many."""
        if coarse:
            self.gear, self.gear_count = self.gear_top, 0
        elif self.gear:
            self.gear_count += 1
            if self.gear_count == self.gear_updates << (self.gear_top - self.gear):
                self.gear, self.gear_count = self.gear - 1, 0

    def clock(self, learn, coarse, late, tap, residue, usable):
        sign = 8 if self.late_sample else -8
        change = sign - (self.common >> 4)
        step = self.coarse_step if coarse else self.fine_step << self.gear
        following = [entry - change * step for entry in self.entries]
        following[self.tap_sample] += 8 * change * step
        fits = not any(self.blocked(i, change) for i in range(8))
        off_centre = residue - (self.centre << (self.m.bit_length() - self.centre_fraction))
        near = -4 * self.m < off_centre < 4 * self.m
        centre_step = self.centre_coarse if coarse else self.centre_fine
        centre_next = self.centre - centre_step if self.late_sample else self.centre + centre_step
        if learn and self.gate_sample:
            if abs(centre_next) <= self.limit << self.centre_fraction:
                self.centre = centre_next
            if fits:
                self.entries = following
            self.common += sign - (self.common >> 4)
            self.shift_gear(coarse)
        self.tap_sample, self.gate_sample, self.late_sample = self.tap_word, self.gate_word, int(late)
        self.tap_word, self.gate_word = tap, int(bool(usable) and near)


class FractionPath:
    """fraction_path clock by clock. clock() applies one fb_clk edge and
    returns the words (n, d) driven after it."""

    def __init__(self, n=20, a=3, k_cal=474270, preset=(0,) * 8):
        self.m = modulus(n, a)
        self.k_cal = k_cal
        self.word_held = self.coarse_held = self.fine_held = 0
        self.main = PipelinedMash(n, a)
        self.fine_modulator = PipelinedMash(n, a)
        self.y_delay = [0] * MAIN_DELAY
        self.nint_delay = [0] * NINT_DELAY
        self.run_delay = [False] * NINT_DELAY
        self.coarse_delay = [0] * FINE_DELAY
        self.fine_delay = [0] * FINE_DELAY
        self.requantizer = TapRequantizer(self.m)
        self.table = PhaseTable(self.m, preset)

    @property
    def y(self):
        return self.y_delay[-1]

    def words(self, nint):
        base = self.nint_delay[-1] if self.run_delay[-1] else nint
        return base + self.y, self.requantizer.d

    def clock(self, nint, k_word, run=True, calibration=False, learn=False, coarse=False, late=False):
        if not 0 <= k_word < self.m:
            raise ValueError(f"K = {k_word} outside 0..{self.m - 1}")
        word = 0 if not run else self.k_cal if calibration else k_word
        coarse_next, fine_next = fine_split(word, self.m)
        requantizer = self.requantizer
        table_inputs = (learn, coarse, late, requantizer.tap, requantizer.residue, requantizer.usable)
        requantizer.clock(self.coarse_delay[-1], self.fine_delay[-1], self.fine_modulator.y,
                          self.fine_modulator.y_valid, self.y, self.table.levels())
        self.table.clock(*table_inputs)
        y_made = self.main.y
        self.main.clock(self.word_held != 0, self.word_held)
        self.fine_modulator.clock(self.word_held != 0, self.fine_held)
        self.y_delay = [y_made] + self.y_delay[:-1]
        self.nint_delay = [nint] + self.nint_delay[:-1]
        self.run_delay = [run] + self.run_delay[:-1]
        self.coarse_delay = [self.coarse_held] + self.coarse_delay[:-1]
        self.fine_delay = [self.fine_held] + self.fine_delay[:-1]
        self.word_held, self.coarse_held, self.fine_held = word, coarse_next, fine_next
        return self.words(nint)


def word_range(k_word, steps, n=20, a=3):
    """Lowest and highest D reached from reset at a fixed word."""
    path = FractionPath(n, a)
    lowest = highest = path.requantizer.d
    for _ in range(steps):
        _, d = path.clock(12, k_word)
        lowest, highest = min(lowest, d), max(highest, d)
    return lowest, highest


# TIMING CONTRACT

def contract_words(nint, k_word, edges, n=20, a=3):
    """Divider word n and retimer word d driven after fb_clk edges 1..edges
    from reset. Cycle j lasts n_j periods and edge j is moved by D_j; the
    words driven after edge j are n_(j+2) and D_(j+1). The first
    FILL_CYCLES cycles count N_int with D at its centre, and y_(FILL_CYCLES
    + i) is the i-th modulator output from a zero state."""
    m = modulus(n, a)
    if not 0 <= k_word < m:
        raise ValueError(f"K = {k_word} outside 0..{m - 1}")
    if edges < 1:
        raise ValueError("at least one edge is needed")
    path = FractionPath(n, a)
    words = np.array([path.clock(nint, k_word) for _ in range(edges)], dtype=np.int64)
    return words[:, 0], words[:, 1]
