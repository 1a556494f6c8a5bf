"""Dropout from a DC sweep of VIN: VIN - VOUT where VOUT has fallen 1 % below regulation.

The bench writes `wrdata dropout.dat v(vout)` with the swept VIN as the scale. Regulation is VOUT
at the sweep's highest VIN.
"""

import os
import sys
from pathlib import Path

from measure.wrdata import MeasureError, read_columns

FALL = 0.01


def dropout_mv(supplies, outputs, fall=FALL):
    """Dropout in mV, searching down from the highest supply to the first point 1 % low."""
    points = sorted(zip(supplies, outputs), reverse=True)
    regulated = points[0][1]
    if regulated <= 0:
        raise MeasureError(f"VOUT at the highest VIN is {regulated:g} V: the regulator is not on")
    limit = regulated * (1 - fall)
    for (high_in, high_out), (low_in, low_out) in zip(points, points[1:]):
        if high_out >= limit > low_out:
            share = (high_out - limit) / (high_out - low_out)
            supply = high_in + share * (low_in - high_in)
            return 1000 * (supply - limit)
    raise MeasureError(f"VOUT never falls 1 % below {regulated:.4f} V in the sweep down to {points[-1][0]:g} V")


def main(folder):
    supplies, (outputs,) = read_columns(Path(folder, "dropout.dat"), 1)
    print(f"dropout_mv = {dropout_mv(supplies, outputs):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"dropout: {error}")
