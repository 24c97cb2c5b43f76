#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# seq_cycles_pd.py: seeded PD cycles for the seqcycles run
# ---------------------------------------------------------------------------------------------------
"""Write the PD source of the long run and print the time at which the run ends.

Usage: seq_cycles_pd.py OUT.spice [--cycles 1000] [--seed 7] [--first N --count M]

PD rises at 10 ns (a PD high from time 0 is no event for the RTL's asynchronous reset) and stays
high to 4 us, then each cycle holds it low for 0.3 to 200 us and high for 0.3 to 20 us, both
uniform, so edges fall anywhere in the clock period and about a quarter of the wakes reach ON at
typical. The last release holds PD low for 600 us, past READY and long enough for the final VOUT
at any corner. With --first and --count, the source holds cycles N to N+M-1 of that schedule,
moved to start at 4 us, for a run in segments.
"""

import argparse
import sys

import numpy as np

FIRST_RISE = 10e-9
START = 4e-6
LOW = (0.3e-6, 200e-6)
HIGH = (0.3e-6, 20e-6)
LAST_LOW = 600e-6
EDGE = 1e-9


def schedule(cycles, seed):
    """Times of PD's falls and rises: [(t_fall, t_rise)] and the last fall."""
    generator = np.random.default_rng(seed)
    t = START
    pairs = []
    for _ in range(cycles):
        fall = t
        rise = fall + generator.uniform(*LOW)
        t = rise + generator.uniform(*HIGH)
        pairs.append((fall, rise))
    return pairs, t


def segment(pairs, last_fall, first, count):
    """Cycles first to first+count-1, moved so that the first fall is at START."""
    if not 0 <= first < first + count <= len(pairs):
        raise ValueError(f"cycles {first} to {first + count - 1} of {len(pairs)}")
    shift = START - pairs[first][0]
    end = pairs[first + count][0] if first + count < len(pairs) else last_fall
    return [(fall + shift, rise + shift) for fall, rise in pairs[first:first + count]], end + shift


def pwl_points(pairs, last_fall, vdd="vdd"):
    points = [("0", "0"), (f"{FIRST_RISE:.10e}", "0"), (f"{FIRST_RISE + EDGE:.10e}", vdd)]
    for fall, rise in pairs + [(last_fall, None)]:
        points += [(f"{fall:.10e}", vdd), (f"{fall + EDGE:.10e}", "0")]
        if rise is not None:
            points += [(f"{rise:.10e}", "0"), (f"{rise + EDGE:.10e}", vdd)]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--cycles", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--count", type=int)
    args = parser.parse_args(argv)
    if args.cycles < 1:
        print("seq_cycles_pd: at least one cycle", file=sys.stderr)
        return 1
    count = args.cycles - args.first if args.count is None else args.count
    pairs, last_fall = schedule(args.cycles, args.seed)
    try:
        pairs, last_fall = segment(pairs, last_fall, args.first, count)
    except ValueError as error:
        print(f"seq_cycles_pd: {error}", file=sys.stderr)
        return 1
    lines = [f"* PD: cycles {args.first} to {args.first + count - 1} of {args.cycles}, seed {args.seed}",
             "VPD pdin 0 pwl("]
    lines += [f"+ {t} {{{v}}}" for t, v in pwl_points(pairs, last_fall)]
    lines.append("+ )")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{last_fall + LAST_LOW:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
