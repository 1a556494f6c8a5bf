"""Undershoot of VOUT after a load step, from VOUT's own mean before the step.

The bench writes `wrdata NAME.dat v(vout)` from a transient and `step_s = T` (the start of the
step's edge) in NAME.par. The mean is taken over the second half of the time before the step.
"""

import os
import sys
from pathlib import Path

from measure.wrdata import MeasureError, read_columns, read_settings


def mean_between(times, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform from start to stop."""
    area, span = 0.0, 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
        span += high - low
    if span <= 0:
        raise MeasureError(f"no samples from {start:g} s to {stop:g} s")
    return area / span


def undershoot_mv(times, values, step):
    """Mean before the step less the least value after it, in mV."""
    if not times[0] < step < times[-1]:
        raise MeasureError(f"the step at {step:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    before = mean_between(times, values, times[0] + (step - times[0]) / 2, step)
    after = [value for time, value in zip(times, values) if time >= step]
    return 1000 * (before - min(after))


def main(folder, name):
    times, (values,) = read_columns(Path(folder, f"{name}.dat"), 1, transient=True)
    (step,) = read_settings(Path(folder, f"{name}.par"), ["step_s"])
    print(f"undershoot_mv = {undershoot_mv(times, values, step):.4f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        main(arguments[1] if len(arguments) > 1 else os.environ["SIGNOFF_DIR"], arguments[0] if arguments else "loadstep")
    except (MeasureError, KeyError) as error:
        sys.exit(f"undershoot: {error}")
