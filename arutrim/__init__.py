"""arutrim: reads ngspice raw files and measures the arutrim_csa channel's figures.

The definitions follow the architecture's section 'Benches and figures'. Every measurement that cannot
be made (a truncated raw file, a missing crossing, too little simulated time) raises MeasureError: it is
never turned into a number.
"""


import sys


class MeasureError(Exception):
    """A figure that cannot be measured; the run that asked for it fails."""


def run_bench(name, main):
    """A command bench's entry point: its figures on stdout, or its MeasureError on stderr and exit 1."""
    try:
        main()
    except MeasureError as err:
        print(f"error: {name}: {err}", file=sys.stderr)
        sys.exit(1)


__all__ = ["MeasureError", "run_bench"]
