"""sitcrl bench sequences."""

from dataclasses import dataclass

from .stimulus import BITS, WORD_MASK, WORDS, Cycle

# RST_N is low at the operating point and rises 3 ns before the first clock edge
RESET_RELEASE = 2e-9


@dataclass(frozen=True)
class Sequence:
    """Cycles, starting words and power window of one bench run."""

    cycles: tuple
    initial: tuple
    power_cycles: tuple
    t0: float = 5e-9
    period: float = 20e-9
    reset_until: float = RESET_RELEASE


def checkerboard(row):
    """Checkerboard word of a row, bit c set where row + c is odd."""
    return sum(1 << col for col in range(BITS) if (row + col) % 2)


def wake_up():
    """Idle from reset until READY rises on the third edge, E0 to E2."""
    return [Cycle() for _ in range(3)]


def pattern():
    """Checkerboard, its inverse with odd columns masked, then all 16 words read."""
    cycles = wake_up()
    first = len(cycles)

    # write the checkerboard
    for row in range(WORDS):
        cycles.append(Cycle("write", addr=row, data=checkerboard(row), mask=0))

    # Drive the inverse on every pin, so each masked bit sees data opposite its own.
    for row in range(WORDS):
        inverse = ~checkerboard(row) & WORD_MASK
        cycles.append(Cycle("write", addr=row, data=inverse, mask=0xAAAA))

    # read every word, holding D and M
    last_write = cycles[-1]
    for row in range(WORDS):
        cycles.append(Cycle("read", addr=row, data=last_write.data, mask=last_write.mask))

    initial = tuple(~checkerboard(row) & WORD_MASK for row in range(WORDS))
    return Sequence(tuple(cycles), initial, (first, len(cycles) - 1))


def access():
    """Words 0 and 1 read in turn, so every Q rises once and falls once."""
    initial = [checkerboard(row) for row in range(WORDS)]
    initial[0], initial[1] = 0x0000, WORD_MASK
    cycles = wake_up()
    first = len(cycles)
    cycles += [Cycle("read", addr=0), Cycle("read", addr=1), Cycle("read", addr=0)]
    return Sequence(tuple(cycles), tuple(initial), (first, len(cycles) - 1))


def power_down(stopped_cycles):
    """PD raised for exactly two rising edges, then held; CLK stops once they have passed."""
    cycles = [Cycle(pd=1), Cycle(pd=1), Cycle(pd=1)]
    cycles += [Cycle(pd=1, clock=False) for _ in range(stopped_cycles)]
    return cycles


def standby():
    """Power-down with two PD edges, then the clock held low in DOWN, on all-zero words."""
    # Every word 0 leaves X = 1 in every cell, the state of highest leakage. The header turns
    # off on the third edge of power_down and the run lasts past 200 ns after it.
    cycles = wake_up()
    first = len(cycles)
    cycles += power_down(10)
    initial = tuple(0 for _ in range(WORDS))
    return Sequence(tuple(cycles), initial, (first, len(cycles) - 1))


def wake():
    """Read an all-ones word, power down, release PD just after an edge, read once after READY."""
    initial = [checkerboard(row) for row in range(WORDS)]
    initial[0] = WORD_MASK
    cycles = wake_up() + [Cycle("read", addr=0)]

    # ISO on the first edge with PD high, DOWN on the second, 80 ns in DOWN before E0
    cycles += [Cycle(pd=1) for _ in range(5)]
    first = len(cycles)

    # PD falls 0.3 ns after an edge, the worst alignment; READY rises on the third edge after
    # it, and the read takes the cycle after
    cycles += [Cycle() for _ in range(4)]
    cycles += [Cycle("read", addr=1)]
    return Sequence(tuple(cycles), tuple(initial), (first, len(cycles) - 1))


# edges of the VDD dip in the retention run, inside DOWN and after VDDP has fallen
RETENTION_DIP = (145e-9, 165e-9, 245e-9, 265e-9)


def retention():
    """DOWN with the clock running while VDD dips to 0.8 V, then wake and read one word."""
    initial = tuple(checkerboard(row) for row in range(WORDS))
    cycles = wake_up()
    cycles += [Cycle(pd=1) for _ in range(11)]
    first = len(cycles)
    cycles += [Cycle() for _ in range(4)]
    cycles += [Cycle("read", addr=1)]
    return Sequence(tuple(cycles), initial, (first, len(cycles) - 1))


def unique(row):
    """A word of its own for each row: no two rows and no two row pairs alike."""
    return (row | (row ^ 0x9) << 4 | (15 - row) << 8 | (row * 7 + 3) % 16 << 12) & WORD_MASK


def decode():
    """Every word flipped but for one lone mask bit, at every address, then every word read."""
    cycles = wake_up()
    first = len(cycles)

    # The cells start at words of their own, so a write that reaches a second row, or a read
    # that opens one, shows in the reads.
    for row in range(WORDS):
        inverse = ~unique(row) & WORD_MASK
        cycles.append(Cycle("write", addr=row, data=inverse, mask=1 << row))

    cycles += [Cycle("read", addr=row) for row in range(WORDS)]
    initial = tuple(unique(row) for row in range(WORDS))
    return Sequence(tuple(cycles), initial, (first, len(cycles) - 1))


SEQUENCES = {
    "pattern": pattern,
    "access": access,
    "standby": standby,
    "wake": wake,
    "retention": retention,
    "decode": decode,
}
