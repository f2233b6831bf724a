"""Bit-true model of dco_ctrl: an unsplit 1-1 MASH, the clamped level, and the units it selects."""

from collections import deque

FRACTION_BITS = 12
MODULUS = 1 << FRACTION_BITS
LEVELS = 64

# T changes six clocks after the edge that samples the word
LATENCY = 6


def upper_code(word):
    return (word >> FRACTION_BITS) & (LEVELS - 1)


def fraction(word):
    return word & (MODULUS - 1)


def thermometer(level):
    """Thermometer code of a level as an integer: bits 0 to level-1 are 1."""
    if not 0 <= level <= LEVELS:
        raise ValueError(f"level {level} outside 0..{LEVELS}")
    return (1 << level) - 1


def clamp_level(level):
    return max(0, min(LEVELS, level))


def rotated(level, first):
    """Units first to first+level-1, modulo 64, as an integer."""
    if not 0 <= first < LEVELS:
        raise ValueError(f"first unit {first} outside 0..{LEVELS - 1}")
    code = thermometer(level) << first
    return (code | code >> LEVELS) & ((1 << LEVELS) - 1)


def changed_units(previous_t, t):
    """Units that switch between two consecutive T words."""
    return bin(previous_t ^ t).count("1")


class Mash11:
    """Textbook 1-1 MASH: y = c1 + c2 - c2 one clock earlier, NTF (1 - z^-1)^2."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.sum1 = 0
        self.sum2 = 0
        self.last_carry2 = 0

    def step(self, x):
        if not 0 <= x < MODULUS:
            raise ValueError(f"input {x} outside 0..{MODULUS - 1}")
        self.sum1 += x
        carry1 = self.sum1 >> FRACTION_BITS
        self.sum1 &= MODULUS - 1

        self.sum2 += self.sum1
        carry2 = self.sum2 >> FRACTION_BITS
        self.sum2 &= MODULUS - 1

        y = carry1 + carry2 - self.last_carry2
        self.last_carry2 = carry2
        return y


def mash_sequence(x, count):
    """The first count outputs of a MASH from state 0 with a constant input."""
    mash = Mash11()
    return [mash.step(x) for _ in range(count)]


class DcoCtrl:
    """Clock-by-clock model of the RTL.

    clock(rst_n, word, dwa) takes the inputs sampled at one rising edge and returns T after that
    edge, or None while T still depends on values from before the first edge or on an unknown
    pointer. A reset edge clears the MASH and the dither of the levels still in flight behind the
    one leaving at that edge, and the pointer. dwa passes two synchronizer flops, and the pointer
    then advances only while their output is high.
    """

    def __init__(self):
        self.mash = Mash11()
        self.word_q = None
        # (upper, y) of the words in the MASH and the level register
        self.in_flight = deque([None] * (LATENCY - 2))
        # (first, level) of the selection that T takes at the next edge
        self.selection = None
        self.pointer = None
        self.dwa_meta = None
        self.dwa_sync = None

    def clock(self, rst_n, word, dwa=0):
        t = None if self.selection is None else rotated(self.selection[1], self.selection[0])

        entering = self.in_flight.popleft()
        if not rst_n:
            self.selection = None if entering is None else (0, entering[0])
            self.pointer = 0
        else:
            if entering is None or self.pointer is None:
                self.selection = None
            else:
                upper, y = entering
                self.selection = (self.pointer, clamp_level(upper + y))
            if self.dwa_sync == 0:
                self.pointer = 0
            elif self.dwa_sync is None or self.selection is None:
                self.pointer = None
            else:
                self.pointer = sum(self.selection) % LEVELS

        if self.word_q is None:
            entry = None
        elif not rst_n:
            self.mash.clear()
            self.in_flight = deque(
                None if pending is None else (pending[0], 0) for pending in self.in_flight)
            entry = (upper_code(self.word_q), 0)
        else:
            entry = (upper_code(self.word_q), self.mash.step(fraction(self.word_q)))
        self.in_flight.append(entry)
        self.word_q = word

        self.dwa_sync, self.dwa_meta = self.dwa_meta, dwa
        return t
