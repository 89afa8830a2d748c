"""PRBS7Q reference: the pattern generator and the PAM4 Gray and thermometer maps.

The one reference for the pattern the lane carries: the lane bench's source,
the RTL tests and the logic's checker (rtl/rx_prbs.sv) follow it.

PRBS7 with x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]. The state holds the last
seven bits, bit 0 the newest; `seed` is that state before the first bit, so
the first bit out is seed[6] ^ seed[5]. PRBS7Q takes the bits two a symbol:
symbol k is the Gray code {msb, lsb} = {b[2k], b[2k+1]}, the first bit the msb.
127 is odd, so the symbol sequence repeats after 127 symbols.

Levels 0..3 run from the most negative (L0) to the most positive (L3).
Gray code (the architecture, section 3): L0 00, L1 01, L2 11, L3 10.
Thermometer code from the three slicers of a phase, as an integer
{hi, mid, lo}: lo decides v > -T_lo, mid v > T_mid, hi v > T_hi;
L0 000, L1 001, L2 011, L3 111.

Bubble rule for the four illegal thermometer codes: each is taken to the
nearest legal code (Hamming distance), and where two legal codes are equally
near, to the one that keeps the middle slicer's decision. The middle slicer
then sets the msb, and the outer slicer on its side the lsb:
  gray = {mid, mid ? ~hi : lo}
  010 -> 011 (L2), 100 -> 000 (L0), 101 -> 001 (L1), 110 -> 111 (L3).
"""

GRAY_OF_LEVEL = (0b00, 0b01, 0b11, 0b10)
LEVEL_OF_GRAY = {g: lvl for lvl, g in enumerate(GRAY_OF_LEVEL)}
THERM_OF_LEVEL = (0b000, 0b001, 0b011, 0b111)


def gray_of_therm(code):
    """Gray code {msb, lsb} of a thermometer code {hi, mid, lo} (0..7), bubbles included."""
    if not 0 <= code <= 7:
        raise ValueError(f"thermometer code {code} is not 3 bits")
    hi, mid, lo = (code >> 2) & 1, (code >> 1) & 1, code & 1
    lsb = (1 - hi) if mid else lo
    return (mid << 1) | lsb


def level_of_therm(code):
    """PAM4 level 0..3 of a thermometer code {hi, mid, lo}, by the bubble rule above."""
    return LEVEL_OF_GRAY[gray_of_therm(code)]


def prbs7_bits(n, seed=0x7F):
    """The first n bits of PRBS7 (x^7 + x^6 + 1) from the 7-bit state `seed`."""
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed {seed:#x} must be a nonzero 7-bit state")
    state = seed
    bits = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs7q_gray(n, seed=0x7F):
    """The first n PRBS7Q symbols as Gray codes {b[2k], b[2k+1]}."""
    bits = prbs7_bits(2 * n, seed)
    return [(bits[2 * k] << 1) | bits[2 * k + 1] for k in range(n)]


def prbs7q_symbols(n, seed=0x7F):
    """The first n PRBS7Q symbols as levels 0..3 (Gray-decoded)."""
    return [LEVEL_OF_GRAY[g] for g in prbs7q_gray(n, seed)]
