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


# SHAPED REQUANTIZER

class ShapedRequantizer:
    """D = D_CENTRE + A - 8 C, where A sums 8 N_int + floor(8K/M) + w in
    eighths and w comes from a second HK-MASH on the fine fraction 8K mod M.
    The offset (in 1/1024 period, clamped to OFFSET_LIMIT) enters that
    modulator's input a clock later as a difference, rounded to 1/M of an
    eighth. A zero
    word clears both sums and holds D, and a later fraction takes D back to
    the centre by one eighth every RECENTRE_CYCLES clocks. Mirrors the RTL
    clock by clock; step returns the word, D less its target in 1/(1024 M)
    period, and the clamp flag."""

    def __init__(self, n=20, a=3, centre=D_CENTRE, d_max=D_MAX):
        self.n = n
        self.a = a
        self.m = modulus(n, a)
        self.centre = centre
        self.d_max = d_max
        self.d = centre
        self.debt = 0
        self.count = 0
        self.restart()

    def restart(self):
        self.mash = Mash111(self.n, self.a)
        self.w = 0
        self.filled = False
        self.track = self.centre
        self.error = 0                             # sum of M w - r, 1/M eighth
        self.o_held = 0
        self.o_last = 0
        self.q_last = 0
        self.r_last = 0

    def split(self, k_word, offset):
        """The offset converted for the next clock, and this clock's split
        of 8K plus the last converted offset's change."""
        offset = min(max(offset, -OFFSET_LIMIT), OFFSET_LIMIT)
        converted = (offset * self.m + 64) >> 7    # 1/M eighth
        coarse, fine = divmod(8 * k_word, self.m)
        wrap, r = divmod(fine + self.o_held - self.o_last, self.m)
        return converted, coarse + wrap, r

    def step(self, k_word, y, offset=0):
        if not 0 <= k_word < self.m:
            raise ValueError(f"K = {k_word} outside 0..{self.m - 1}")
        if k_word == 0:
            self.debt = self.d - self.centre
            self.count = 0
            self.restart()
            return self.d, self.debt * self.m * 128, False

        converted, q, r = self.split(k_word, offset)
        if self.filled:
            self.track += self.q_last + self.w - 8 * y
            self.error += self.m * self.w - self.r_last
        if self.debt:
            if self.count == RECENTRE_CYCLES - 1:
                self.debt -= 1 if self.debt > 0 else -1
                self.count = 0
            else:
                self.count += 1
        self.filled = True
        self.o_last, self.o_held = self.o_held, converted
        self.q_last, self.r_last = q, r
        self.w = self.mash.step(r)

        word = self.track + self.debt
        self.d = min(max(word, 0), self.d_max)
        return self.d, (self.error + self.debt * self.m) * 128, not 0 <= word <= self.d_max


def retimer_chain(y, k_words, m, offsets=None, n=20, a=3):
    """The shaped requantizer as the RTL clocks it, one clock for each y
    taken (the modulator's output one clock late) and each word K. Returns
    D, its residue and the clamp flags."""
    y = np.asarray(y, dtype=np.int64)
    k_words = np.broadcast_to(np.asarray(k_words, dtype=np.int64), y.shape)
    if offsets is None:
        offsets = np.zeros(len(y), dtype=np.int64)
    offsets = np.asarray(offsets, dtype=np.int64)
    if offsets.shape != y.shape:
        raise ValueError("offsets and y differ in length")
    if modulus(n, a) != m:
        raise ValueError(f"M = {m} is not 2^{n} - {a}")
    requantizer = ShapedRequantizer(n, a)
    words = np.zeros(len(y), dtype=np.int64)
    residues = np.zeros(len(y), dtype=np.int64)
    saturated = np.zeros(len(y), dtype=bool)
    for index, (y_value, k_word, offset) in enumerate(zip(y.tolist(), k_words.tolist(),
                                                          offsets.tolist())):
        words[index], residues[index], saturated[index] = requantizer.step(k_word, y_value, offset)
    return words, residues, saturated


def word_range(k_word, steps, n=20, a=3):
    """Lowest and highest D reached from reset at a fixed word, with the
    modulator's output one clock late, as in the RTL."""
    m = modulus(n, a)
    modulator = Mash111(n, a)
    requantizer = ShapedRequantizer(n, a)
    lowest = highest = requantizer.d
    y_taken = 0
    for _ in range(steps):
        d, _, _ = requantizer.step(k_word, y_taken)
        y_taken = modulator.step(k_word)
        lowest, highest = min(lowest, d), max(highest, d)
    return lowest, highest


# TIMING CONTRACT

def contract_words(nint, k_word, edges, n=20, a=3):
    """Divider word n and retimer word d driven after fb_clk edges 1..edges.

    Cycle j lasts NINT + y_j periods, with y_1 = y_2 = 0 while the pipeline
    fills and y_(k+2) the k-th modulator output from a zero state. The
    requantizer's sums start with D_1 = D_CENTRE, the reset word. After
    edge j the logic drives n = NINT + y_(j+2) and d = D_(j+1)."""
    m = modulus(n, a)
    if not 0 <= k_word < m:
        raise ValueError(f"K = {k_word} outside 0..{m - 1}")
    if edges < 1:
        raise ValueError("at least one edge is needed")
    modulator = output(n, a, k_word, edges) if k_word else np.zeros(edges, dtype=np.int64)
    y = np.concatenate(([0, 0], modulator))                # y_1 .. y_(edges+2)
    d_words, _, _ = retimer_chain(y[1:edges + 1], k_word, m, n=n, a=a)  # D_2 .. D_(edges+1)
    n_words = nint + y[2:edges + 2]                          # NINT + y_3 .. y_(edges+2)
    return n_words, d_words
