import numpy as np

STAGES = 3
WARMUP = 16                    # steps before a cycle is timed
D_CENTRE = 16                  # 2 periods in eighths
D_MAX = 35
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


# REQUANTIZER

class Requantizer:
    """D = 16 - 8 e + offset, in eighths of a period, rounded down with
    first-order error feedback. The residue is kept in units of 1/(128 M)
    of an eighth, so e (in 1/M) and the offset (in 1/1024 period) add
    exactly."""

    def __init__(self, m):
        self.m = m
        self.unit = EIGHTH_OFFSET_STEPS * m          # residue steps per eighth
        self.residue = 0

    def step(self, e_units, offset=0):
        target = (D_CENTRE * self.unit - 8 * EIGHTH_OFFSET_STEPS * e_units
                  + offset * self.m)
        total = target + self.residue
        word = total // self.unit
        if word < 0 or word > D_MAX:
            # A clamped word drops its residue, so an excursion cannot wind
            # up the error feedback.
            self.residue = 0
            return min(max(word, 0), D_MAX), True
        self.residue = total - word * self.unit
        return word, False


def requantize(e_units, m, offsets=None):
    """Words and saturation flags for a sequence of M * e values."""
    e_units = np.asarray(e_units, dtype=np.int64)
    if offsets is None:
        offsets = np.zeros(len(e_units), dtype=np.int64)
    offsets = np.asarray(offsets, dtype=np.int64)
    if offsets.shape != e_units.shape:
        raise ValueError("offsets and e differ in length")
    requantizer = Requantizer(m)
    words = np.zeros(len(e_units), dtype=np.int64)
    saturated = np.zeros(len(e_units), dtype=bool)
    for index, (e_value, offset) in enumerate(zip(e_units.tolist(), offsets.tolist())):
        words[index], saturated[index] = requantizer.step(e_value, offset)
    return words, saturated


def retimer_chain(y, k_word, m, offsets=None):
    """The requantizer path as the RTL clocks it: each clock after the first
    adds one y, and every clock returns (M e, D, saturated). K = 0 clears it
    and holds D at 16."""
    y = np.asarray(y, dtype=np.int64)
    if k_word == 0:
        zeros = np.zeros(len(y), dtype=np.int64)
        return zeros, zeros + D_CENTRE, np.zeros(len(y), dtype=bool)
    # The first y is the pipeline's fill and stays out of the sum.
    e_units = np.concatenate(([0], running_sum(y[1:], k_word, m)))[:len(y)]
    words, saturated = requantize(e_units, m, offsets)
    return e_units, words, saturated


# TIMING CONTRACT

def contract_words(nint, k_word, edges, n=20, a=3):
    """Divider word n and retimer word d driven after fb_clk edges 1..edges.

    Cycle j lasts NINT + y_j periods, with y_1 = y_2 = 0 while the pipeline
    fills and y_(k+2) the k-th modulator output from a zero state. The
    running sum starts at e_1 = 0, so D_1 = 16 is also the reset word.
    After edge j the logic drives n = NINT + y_(j+2) and d = D_(j+1)."""
    m = modulus(n, a)
    if not 0 <= k_word < m:
        raise ValueError(f"K = {k_word} outside 0..{m - 1}")
    if edges < 1:
        raise ValueError("at least one edge is needed")
    modulator = output(n, a, k_word, edges) if k_word else np.zeros(edges, dtype=np.int64)
    y = np.concatenate(([0, 0], modulator))                # y_1 .. y_(edges+2)
    _, d_words, _ = retimer_chain(y[1:edges + 1], k_word, m)  # D_2 .. D_(edges+1)
    n_words = nint + y[2:edges + 2]                          # NINT + y_3 .. y_(edges+2)
    return n_words, d_words
