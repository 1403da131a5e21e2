"""Code sequences and timing of the whole-circuit benches, shared by their stimulus generator and post scripts."""

PERIOD = 1e-6          # update clock
RAMP = 2e-6            # VDD from 0 to its corner value
RESET_END = 4e-6       # RST_N released, between clock edges
CLOCK_START = 2.5e-6   # CLK runs from the first edge after this, so a clock edge wakes the IP early
FIRST_EDGE = 14.5e-6   # first rising edge that loads a sequence code; the wait covers power-up and wake-up
EDGE_TIME = 2e-9       # 10-90 % of CLK, RST_N and CODE
SAMPLE_BEFORE = 50e-9  # each code is read this long before the next rising edge
RESET_CODE = 0         # register contents after reset, before the first edge

# large steps whose settling the dac bench prints, as (code before, code after)
LARGE_STEPS = {(1, 255), (255, 1), (15, 255), (2, 192), (1, 128), (0, 255), (255, 0)}

SEQUENCES = {
    "dac": [255, 0, 1, 16, 0, 128, 127, 128, 255, 254, 1, 0, 64, 63, 192, 191, 255,
            34, 84, 104, 146, 164, 216, 226,
            1, 255, 1, 255, 15, 255, 1, 128, 2, 192],
    "step": [127, 127, 128, 128],
    "supply": [255, 255, 255],
    "exits": [0, 1, 0, 16, 0, 128, 0, 255, 0],
}


def edge(index):
    """Rising clock edge that loads code number index of a sequence."""
    return FIRST_EDGE + index * PERIOD


def stop_time(name):
    """End of the transient: one period after the last code's edge."""
    return edge(len(SEQUENCES[name]))


def changes(sequence):
    """(index, code before, code) for every code change of a sequence, the first from the reset code."""
    before = [RESET_CODE] + list(sequence[:-1])
    return [(index, old, new) for index, (old, new) in enumerate(zip(before, sequence)) if old != new]
