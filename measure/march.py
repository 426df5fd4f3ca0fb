# =============================================================================
# march.py  March read-back and the sense window over every read
# =============================================================================
"""Words read back by the march, and the sense window over all its reads.

The array's own testbench runs the solid words alone (--sequence solid).

Every read of both patterns is checked as in readback. The reads that come
right after a write of their complement with D held at it are counted again
on their own (complement_read_errors). The least and greatest bitline
differential at sae is taken over every column of every read, signed so that
a pair discharged the wrong way counts as negative.
"""

import argparse
import sys

import numpy as np

from measure import readback, stimulus
from measure.edges import EdgeError
from measure.sense import sense_points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outputs", default=readback.run_file("readback.txt"))
    parser.add_argument("--cells", default=readback.run_file("cells.txt"))
    parser.add_argument("--sense", default=readback.run_file("sense.txt"))
    parser.add_argument("--sequence", default="macro", choices=("macro", "solid"))
    args = parser.parse_args(argv)
    cycles = stimulus.SEQUENCES[args.sequence]()
    complements = stimulus.complement_checks(cycles)
    try:
        if not complements:
            raise readback.ReadbackError("the sequence has no read after a write of its complement")
        readback.check_cells(args.cells, args.sequence, cycles)
        outputs = readback.load(args.outputs)
        supply = float(np.median(readback.column(outputs, "vdd")))
        errors, words = readback.read_errors(outputs, stimulus.read_checks(cycles), supply)
        complement_errors, _ = readback.read_errors(outputs, complements, supply)
        _, dv_least, dv_greatest = sense_points(readback.load(args.sense), cycles, supply)
    except (readback.ReadbackError, EdgeError) as error:
        print(f"march failed: {error}", file=sys.stderr)
        return 1
    readback.print_words(words, cycles)
    print(f"read_errors = {errors}")
    print(f"complement_reads = {len(complements)}")
    print(f"complement_read_errors = {complement_errors}")
    print(f"dv_at_sae_mv = {dv_least * 1e3:.2f}")
    print(f"dv_at_sae_max_mv = {dv_greatest * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
