"""Window exits of the pass gate's ring: the count that the sequencer should latch.

An exit is G - GF rising through +10 mV or falling through -10 mV; the same side re-arms once the
difference is back inside by the hysteresis, as the window comparator does. The top bench writes
`wrdata top.dat v(g) v(gf)` and, in top.par, the sequencer's latched `count`, and `fire_s` and
`done_s`, the times at which FIRE and DONE rose. The sequencer counts from FIRE to DONE, which comes
at the end of its 200 us window for a count within LIMIT and on the clock at which the count passes
LIMIT for a bad part. An exit reaches the count two to three clocks after the comparator's edge,
through the synchroniser, so the transient is counted over the same interval moved two clocks
(200 ns) earlier: the exit that ends a bad part's count is in it, one too late to be counted is not.

The window rows let each edge sit anywhere from 7 to 13 mV. The same transient is also counted
against edges of 7 and 13 mV, with the hysteresis scaled in proportion: a good part must still pass
with the narrowest window and a bad one still fail with the widest. These two counts are an ideal
comparator at the shifted edges; the comparator's own delay is judged by count_error at 10 mV.
"""

import os
import sys
from pathlib import Path

from measure.wrdata import MeasureError, read_columns, read_settings

THRESHOLD = 0.010
HYSTERESIS = 0.003
COUNT_MAX = 31  # COUNT[4:0]
SYNCHRONISER = 200e-9  # two clocks of the tester's 10 MHz
SPREAD_EDGES = (0.007, 0.013)


def window_exits(times, differences, start, stop, threshold=THRESHOLD, hysteresis=HYSTERESIS):
    """Exits of `differences` beyond +-threshold from start to stop (seconds)."""
    if threshold <= 0 or not 0 <= hysteresis < threshold:
        raise MeasureError(f"a window of +-{threshold:g} V with {hysteresis:g} V of hysteresis is not a window")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    high = low = False
    count = 0
    for time, difference in zip(times, differences):
        if time < start:
            continue
        if time > stop:
            break
        if not high and difference > threshold:
            high, count = True, count + 1
        elif high and difference < threshold - hysteresis:
            high = False
        if not low and difference < -threshold:
            low, count = True, count + 1
        elif low and difference > -threshold + hysteresis:
            low = False
    return count


def main(folder):
    times, (gate, filtered) = read_columns(Path(folder, "top.dat"), 2, transient=True)
    latched, start, stop = read_settings(Path(folder, "top.par"), ["count", "fire_s", "done_s"])
    if latched != int(latched) or not 0 <= latched <= COUNT_MAX:
        raise MeasureError(f"the latched count {latched:g} is not a count of 0 to {COUNT_MAX}")
    if not start < stop:
        raise MeasureError(f"DONE at {stop:g} s is not after FIRE at {start:g} s")
    start, stop = start - SYNCHRONISER, stop - SYNCHRONISER
    differences = [g - f for g, f in zip(gate, filtered)]
    counted = window_exits(times, differences, start, stop)
    print(f"ring_count = {counted}")
    print(f"count_error = {abs(counted - int(latched))}")
    for edge in SPREAD_EDGES:
        spread = window_exits(times, differences, start, stop, edge, HYSTERESIS * edge / THRESHOLD)
        print(f"ring_count_{round(edge * 1e3)}mv = {spread}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"ringcount: {error}")
