# =============================================================================
# stimulus.py  Cycle sequences and PWL sources for macro benches
# =============================================================================
"""Cycle sequences for the macro benches and the PWL sources that drive them.

Cycle k has its rising clock edge at FIRST_EDGE + k * PERIOD. Inputs change
half a period earlier, at the falling edge, so that they are settled at the
edge that registers them.
"""

import argparse
import dataclasses
import sys

WORDS = 16
BITS = 16
PERIOD = 20e-9
FIRST_EDGE = 30e-9
EDGE = 100e-12
RESET_RELEASE = 15e-9
# Q is sampled at the specification's access limit, so every read of every
# corner also bounds the access time
SAMPLE_DELAY = 6e-9

CHECKERBOARD = 0x5555


@dataclasses.dataclass(frozen=True)
class Cycle:
    enable: int
    write: int
    address: int
    data: int
    expect: int | None = None
    reset_pulse: float | None = None


def pattern(word):
    """Checkerboard word: rows alternate between 0x5555 and 0xAAAA."""
    return CHECKERBOARD if word % 2 == 0 else invert(CHECKERBOARD)


def invert(value):
    return value ^ ((1 << BITS) - 1)


def power_up(word):
    """State the benches give the array at time 0, the inverse checkerboard."""
    return invert(pattern(word))


def final_words(cycles):
    """Every word's content after a sequence, from the power-up state."""
    words = [power_up(word) for word in range(WORDS)]
    for cycle in cycles:
        if cycle.enable and cycle.write and cycle.reset_pulse is None:
            words[cycle.address] = cycle.data
    return words


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

SOLID = (1 << BITS) - 1


def solid_after_complement(first, second, third):
    """Solid words, each read right after a write of its complement with D
    held at that complement through the read: 0xFFFF from word first, then
    0x0000 from word second."""
    return [
        Cycle(1, 1, first, SOLID),
        Cycle(1, 1, second, 0),
        Cycle(1, 0, first, 0, SOLID),
        Cycle(1, 1, third, SOLID),
        Cycle(1, 0, second, SOLID, 0),
    ]


def march():
    """Checkerboard march, then solid words read after their complement.

    Write up, read and write inverse up, read inverse down (64 cycles). The
    five cycles after it read 0xFFFF from word 0 and 0x0000 from word 15.
    """
    cycles = [Cycle(1, 1, word, pattern(word)) for word in range(WORDS)]
    for word in range(WORDS):
        cycles.append(Cycle(1, 0, word, 0, pattern(word)))
        cycles.append(Cycle(1, 1, word, invert(pattern(word))))
    for word in reversed(range(WORDS)):
        cycles.append(Cycle(1, 0, word, 0, invert(pattern(word))))
    return cycles + solid_after_complement(0, WORDS - 1, 1)


def solid():
    """Solid words alone, 0xFFFF from the near word and 0x0000 from the far
    one, each read right after a write of its complement."""
    return solid_after_complement(0, WORDS - 1, 1)


def access():
    """Far and near words with every output bit toggling on each read, then
    solid words read right after a write of their complement, with D held at
    that complement through the read."""
    far, near = WORDS - 1, 0
    return [
        Cycle(1, 1, far, pattern(1)),
        Cycle(1, 1, near, pattern(0)),
        Cycle(1, 0, far, 0, pattern(1)),
        Cycle(1, 0, near, 0, pattern(0)),
        Cycle(1, 0, far, 0, pattern(1)),
        Cycle(1, 0, near, 0, pattern(0)),
    ] + solid_after_complement(8, 7, 9)


def power():
    """Alternating writes and reads on changing words, every write flipping its word."""
    cycles = []
    for step in range(4):
        word = (5 * step + 3) % WORDS
        data = invert(power_up(word))
        cycles.append(Cycle(1, 1, word, data))
        cycles.append(Cycle(1, 0, word, 0, data))
    return cycles


STANDBY_WAIT = 5
STANDBY_CYCLES = 10


def standby(write_first=True):
    """Checkerboard written, then EN low with the clock running, then stopped."""
    cycles = [Cycle(1, 1, word, pattern(word)) for word in range(WORDS)] if write_first else []
    cycles += [Cycle(0, 0, 0, 0) for _ in range(STANDBY_WAIT + STANDBY_CYCLES)]
    return cycles


def standby_windows(cycles):
    """(start, stop) of the running-clock and the stopped-clock windows."""
    first = len(cycles) - STANDBY_CYCLES
    running = (edge_time(first), edge_time(len(cycles)))
    stopped = (edge_time(len(cycles)) + PERIOD, edge_time(len(cycles) + STANDBY_CYCLES + 1))
    return running, stopped


CLOCK_STOPS = {"standby": STANDBY_CYCLES + 1}


RESET_WIDTH = 3e-9


def events():
    """Single accesses straight after standby, and resets during a write and a read.

    A reset during the write to word 15 must leave word 0 alone, and a reset
    during a read must leave the word it read alone.
    """
    return [
        Cycle(1, 1, 0, pattern(0)),
        Cycle(1, 1, 15, pattern(0)),
        Cycle(0, 0, 0, 0),
        Cycle(0, 0, 0, 0),
        Cycle(1, 1, 5, pattern(1)),
        Cycle(0, 0, 0, 0),
        Cycle(1, 0, 5, 0, pattern(1)),
        Cycle(1, 1, 15, pattern(1), reset_pulse=4e-9),
        Cycle(1, 0, 0, 0, pattern(0)),
        Cycle(1, 0, 5, 0, reset_pulse=3e-9),
        Cycle(1, 0, 0, 0, pattern(0)),
        Cycle(1, 0, 5, 0, pattern(1)),
    ]


SEQUENCES = {"macro": march, "access": access, "power": power, "standby": standby,
             "events": events, "duty": access, "solid": solid}

# clock high time where it is not half the period: the access sequence with
# CLK high for 60% of the cycle
HIGH_TIMES = {"duty": 12e-9}


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def sample_time(index):
    return edge_time(index) + SAMPLE_DELAY


def read_checks(cycles):
    """(cycle index, sample time, expected word) of every read."""
    return [(index, sample_time(index), cycle.expect)
            for index, cycle in enumerate(cycles) if cycle.expect is not None]


def complement_checks(cycles):
    """The read checks whose read comes right after a write of the complement
    of its word, with D held at that complement through the read."""
    checks = []
    for check in read_checks(cycles):
        index, _, expect = check
        if index == 0:
            continue
        before, read = cycles[index - 1], cycles[index]
        complement = invert(expect)
        if before.enable and before.write and before.data == complement and read.data == complement:
            checks.append(check)
    return checks


# -----------------------------------------------------------------------------
# PWL sources
# -----------------------------------------------------------------------------

def levels(cycles, bit_of):
    """Change points (time, level) of one input, set at each falling edge."""
    points = [(0.0, bit_of(cycles[0]))]
    for index, cycle in enumerate(cycles):
        level = bit_of(cycle)
        if level != points[-1][1]:
            points.append((edge_time(index) - PERIOD / 2, level))
    return points


def resets(cycles):
    """RST_N change points: released once at start-up, then any pulses."""
    points = [(0.0, 0), (RESET_RELEASE, 1)]
    for index, cycle in enumerate(cycles):
        if cycle.reset_pulse is not None:
            start = edge_time(index) + cycle.reset_pulse
            points += [(start, 0), (start + RESET_WIDTH, 1)]
    return points


def pwl(name, node, points, supply="vdd"):
    values = [f"0 {{{supply}*{points[0][1]}}}"]
    previous = points[0][1]
    for time, level in points[1:]:
        values.append(f"{time * 1e9:.3f}n {{{supply}*{previous}}}")
        values.append(f"{(time + EDGE) * 1e9:.3f}n {{{supply}*{level}}}")
        previous = level
    return f"{name} {node} 0 pwl({' '.join(values)})"


def sources(cycles, stopped_cycles=0, high=PERIOD / 2):
    stop = stop_time(cycles, stopped_cycles)
    lines = [
        f"* {len(cycles)} cycles and {stopped_cycles} with the clock stopped, "
        f"stop at {stop * 1e9:.0f} ns, clock high for {high * 1e9:.0f} ns",
        f".param tstop={stop * 1e9:.0f}n",
        clock(cycles, high),
        pwl("vrst", "rst_n_src", resets(cycles)),
        pwl("ven", "en_src", levels(cycles, lambda c: c.enable)),
        pwl("vwe", "we_src", levels(cycles, lambda c: c.write)),
    ]
    for bit in range(4):
        lines.append(pwl(f"va{bit}", f"a{bit}_src", levels(cycles, lambda c, b=bit: (c.address >> b) & 1)))
    for bit in range(BITS):
        lines.append(pwl(f"vd{bit}", f"d{bit}_src", levels(cycles, lambda c, b=bit: (c.data >> b) & 1)))
    return "\n".join(lines) + "\n"


def stop_time(cycles, stopped_cycles=0):
    return edge_time(len(cycles) + stopped_cycles) + PERIOD


def clock(cycles, high=PERIOD / 2):
    """Clock edges from one period before cycle 0 to the end of the sequence."""
    values = ["0 0"]
    for index in range(-1, len(cycles) + 1):
        rise = edge_time(index)
        fall = rise + high
        values += [f"{rise * 1e9:.3f}n 0", f"{(rise + EDGE) * 1e9:.3f}n {{vdd}}",
                   f"{fall * 1e9:.3f}n {{vdd}}", f"{(fall + EDGE) * 1e9:.3f}n 0"]
    return f"vclk clk_src 0 pwl({' '.join(values)})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("output")
    args = parser.parse_args(argv)
    cycles = SEQUENCES[args.sequence]()
    header = (f"* Generated by python3 -m measure.stimulus {args.sequence}; "
              "edit measure/stimulus.py, not this file.\n")
    with open(args.output, "w") as handle:
        handle.write(header + sources(cycles, CLOCK_STOPS.get(args.sequence, 0),
                                      HIGH_TIMES.get(args.sequence, PERIOD / 2)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
