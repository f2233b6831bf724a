"""Bit-true model of dco_ctrl: an unsplit 1-1 MASH, the clamped level and its thermometer code."""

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

    clock(rst_n, word) takes the inputs sampled at one rising edge and returns T after that edge,
    or None while the pipeline still holds values from before the first edge. A reset edge clears
    the MASH and the dither of the levels still in flight behind the one leaving at that edge, as
    the RTL's select register does.
    """

    def __init__(self):
        self.mash = Mash11()
        self.word_q = None
        self.in_flight = deque([None] * (LATENCY - 1))

    def clock(self, rst_n, word):
        # the level whose code and select were registered at the previous edge
        leaving = self.in_flight.popleft()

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

        if leaving is None:
            return None
        upper, y = leaving
        return thermometer(clamp_level(upper + y))
