"""arutrim: reads ngspice raw files and measures the arutrim_csa channel's figures.

The definitions follow the architecture's section 'Benches and figures'. Every measurement that cannot
be made (a truncated raw file, a missing crossing, too little simulated time) raises MeasureError: it is
never turned into a number.
"""


class MeasureError(Exception):
    """A figure that cannot be measured; the run that asked for it fails."""


__all__ = ["MeasureError"]
