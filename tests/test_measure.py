import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import dropout, loopgain, ringcount, undershoot
from measure.wrdata import MeasureError, read_columns, read_settings

CASES = Path(__file__).parent / "cases"


def loop_case(name):
    frequencies, (vx, vy, iprobe) = read_columns(CASES / name, 3, complex_values=True)
    return frequencies, loopgain.tian(vx, vy, iprobe)


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def analytic_margin(gain):
    crossing = bisect(lambda f: abs(gain(2j * math.pi * f)) - 1, 10, 1e9)
    return 180 + math.degrees(cmath.phase(gain(2j * math.pi * crossing))), crossing


def two_pole(s):
    return 1000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e6)))


# LOOP GAIN

def test_two_pole_margin_and_crossover():
    frequencies, gains = loop_case("loop_two_pole.dat")
    margin, crossing = analytic_margin(two_pole)
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(margin, abs=0.2)
    assert loopgain.crossover(frequencies, gains) == pytest.approx(crossing, rel=0.01)
    assert 15 < margin < 20


def test_loaded_driver_is_undone_by_the_current_run():
    frequencies, gains = loop_case("loop_loaded.dat")
    margin, _ = analytic_margin(lambda s: two_pole(s) / (1 + s * 10e3 * 1e-12))
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(margin, abs=0.2)
    assert margin < 10


def test_plateau_above_the_esr_zero():
    frequencies, gains = loop_case("loop_plateau.dat")
    expected = 20 * math.log10(0.5 * math.sqrt(1 + 1 / 9) / math.sqrt(1 + 0.01))
    assert loopgain.highest_gain_db(frequencies, gains, 3e6) == pytest.approx(expected, abs=0.05)
    assert loopgain.highest_gain_db(frequencies, gains, 3e6) < -5.5


def test_ngspice_probe_orientation(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the probe's orientation cannot be checked")
    shutil.copy(CASES / "tian_ideal.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_ideal.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequencies, (vx, vy, iprobe) = read_columns(tmp_path / "loopgain.dat", 3, complex_values=True)
    gains = loopgain.tian(vx, vy, iprobe)
    margin, _ = analytic_margin(lambda s: two_pole(s) / (1 + s * 10e3 * 1e-12))
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(margin, abs=0.2)
    assert abs(gains[0]) == pytest.approx(1000, rel=0.01)


def margins_case(first, second):
    """A loop that crosses unity twice, with the given phases in degrees at the two crossings."""
    frequencies = [1e3, 1e4, 2e4, 1e5, 2e5, 1e6]
    magnitudes = [10, 2, 0.5, 0.5, 2, 0.5]
    phases = [0, -180 + first, -180 + first, -150, -180 + second, -180 + second]
    return frequencies, [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


@pytest.mark.parametrize("first, second", [(50, 30), (30, 50)])
def test_least_margin_in_both_orders(first, second):
    frequencies, gains = margins_case(first, second)
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(30)


@pytest.mark.parametrize("peaks", [(0.5, 0.9), (0.9, 0.5)])
def test_highest_gain_in_both_orders_and_not_before_the_band(peaks):
    frequencies = [1e5, 1e6, 2e6, 5e6, 1e7, 5e7, 1e8, 2e8]
    magnitudes = [100, 3.0, 0.1, peaks[0], 0.1, peaks[1], 0.1, 5.0]
    gains = [complex(value, 0) for value in magnitudes]
    assert loopgain.highest_gain_db(frequencies, gains, 2e6) == pytest.approx(20 * math.log10(0.9))


def test_phase_risen_past_zero_gives_a_negative_margin():
    # the phase falls, then rises by 215 degrees (an inner loop's right-half-plane pole pair)
    # and is +155 degrees where |T| crosses unity: the margin is 180 - 205 = -25, not 335
    frequencies = [1e2, 1e3, 1e4, 3e4, 1e5, 2e5, 3e5, 1e6]
    magnitudes = [1e4, 3e3, 300, 100, 40, 10, 1.0001, 0.4]
    phases = [0, -60, -80, -60, 0, 80, 155, 160]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(-25, abs=0.1)


def test_positive_feedback_at_dc_fails():
    frequencies = [1, 10, 100, 1e3]
    gains = [-100, -10, -1 + 0.1j, -0.1 + 0.01j]
    with pytest.raises(MeasureError, match="negative feedback"):
        loopgain.phase_margin(frequencies, gains)


def test_loop_without_crossing_fails():
    with pytest.raises(MeasureError):
        loopgain.phase_margin([1, 2, 3], [0.5, 0.4, 0.3])
    with pytest.raises(MeasureError):
        loopgain.phase_margin([1, 2, 3], [5, 4, 3])


def test_band_outside_the_sweep_fails():
    frequencies, gains = loop_case("loop_plateau.dat")
    with pytest.raises(MeasureError):
        loopgain.highest_gain_db(frequencies, gains, 3e6, stop_hz=1e10)


# DROPOUT

@pytest.mark.parametrize("name", ["dropout_falling.dat", "dropout_rising.dat"])
def test_dropout_of_a_hard_knee_in_both_sweep_orders(name):
    supplies, (outputs,) = read_columns(CASES / name, 1)
    assert dropout.dropout_mv(supplies, outputs) == pytest.approx(250.0, abs=0.01)


def test_dropout_of_a_soft_knee():
    supplies, (outputs,) = read_columns(CASES / "dropout_soft.dat", 1)
    regulated = 1.2 - 0.1 * math.exp(-25)
    knee = 1.3 + 0.02 * math.log(0.1 / (0.01 * regulated))
    assert dropout.dropout_mv(supplies, outputs) == pytest.approx(1000 * (knee - 0.99 * regulated), abs=0.3)


def test_dropout_takes_the_first_fall_from_the_top():
    supplies = [1.8, 1.7, 1.6, 1.5, 1.4, 1.3]
    outputs = [1.2, 1.2, 1.15, 1.2, 1.1, 1.0]
    assert dropout.dropout_mv(supplies, outputs) == pytest.approx(1000 * (1.7 - 0.1 * 0.012 / 0.05 - 1.188), abs=1e-6)


def test_dropout_never_reached_fails():
    with pytest.raises(MeasureError):
        dropout.dropout_mv([1.8, 1.7, 1.6], [1.2, 1.2, 1.195])


# UNDERSHOOT

def test_dip_of_0_4_millivolts():
    times, (values,) = read_columns(CASES / "dip.dat", 1)
    (step,) = read_settings(CASES / "dip.par", ["step_s"])
    assert undershoot.undershoot_mv(times, values, step) == pytest.approx(0.400, abs=0.003)


@pytest.mark.parametrize("dips", [(0.010, 0.030), (0.030, 0.010)])
def test_deepest_dip_in_both_orders(dips):
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [1.2, 1.2, 1.2, 1.2 - dips[0], 1.2, 1.2 - dips[1], 1.2]
    assert undershoot.undershoot_mv(times, values, 2.0) == pytest.approx(30.0)


def test_overshoot_is_not_undershoot():
    assert undershoot.undershoot_mv([0, 1, 2, 3, 4], [1.2, 1.2, 1.2, 1.25, 1.21], 2.0) == pytest.approx(0.0)


def test_step_outside_the_run_fails():
    with pytest.raises(MeasureError):
        undershoot.undershoot_mv([0, 1, 2], [1.2, 1.2, 1.2], 5.0)


# RING COUNT

def ring_case(name):
    times, (gate, filtered) = read_columns(CASES / name, 2)
    return times, [g - f for g, f in zip(gate, filtered)]


def test_ring_of_known_lobes():
    times, differences = ring_case("ring.dat")
    assert ringcount.window_exits(times, differences, 1e-6, 19e-6) == 4


def test_ring_is_the_same_with_the_difference_reversed():
    times, differences = ring_case("ring.dat")
    assert ringcount.window_exits(times, [-value for value in differences], 1e-6, 19e-6) == 4


def test_ring_window_cuts_later_lobes():
    times, differences = ring_case("ring.dat")
    assert ringcount.window_exits(times, differences, 1e-6, 3.05e-6) == 2


def test_hysteresis_rearms_only_below_the_return_level():
    times, differences = ring_case("dither.dat")
    assert ringcount.window_exits(times, differences, 0, 10e-6) == 2
    assert ringcount.window_exits(times, differences, 0, 10e-6, hysteresis=0.0) == 3


def test_count_error_against_the_latched_count(tmp_path, capsys):
    shutil.copy(CASES / "ring.dat", tmp_path / "top.dat")
    (tmp_path / "top.par").write_text("count = 6\nfire_s = 1e-06\ndone_s = 1.9e-05\n")
    ringcount.main(tmp_path)
    assert capsys.readouterr().out.split("\n")[:2] == ["ring_count = 4", "count_error = 2"]


def test_ring_counted_at_the_window_rows_edges(tmp_path, capsys):
    # lobes of 30 25 18 12 9 6 mV: five beyond 7 mV, four beyond 10 mV, three beyond 13 mV
    shutil.copy(CASES / "ring.dat", tmp_path / "top.dat")
    (tmp_path / "top.par").write_text("count = 4\nfire_s = 1e-06\ndone_s = 1.9e-05\n")
    ringcount.main(tmp_path)
    assert capsys.readouterr().out.split("\n")[:4] == [
        "ring_count = 4", "count_error = 0", "ring_count_7mv = 5", "ring_count_13mv = 3"]


def test_ring_counted_two_clocks_before_fire_and_done(tmp_path, capsys):
    # exits at 1.0, 3.0 and 5.0 us; FIRE at 1.1 us and DONE at 5.1 us: the interval, moved 200 ns
    # earlier for the synchroniser, holds the first two and not the third
    rows = []
    for step in range(0, 601):
        time = step * 1e-8
        lobe = any(abs(time - centre) < 0.1e-6 for centre in (1.05e-6, 3.05e-6, 5.05e-6))
        rows.append(f"{time:.9e} {0.02 if lobe else 0.0} {time:.9e} 0.0")
    (tmp_path / "top.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "top.par").write_text("count = 2\nfire_s = 1.1e-06\ndone_s = 5.1e-06\n")
    ringcount.main(tmp_path)
    assert capsys.readouterr().out.split("\n")[:2] == ["ring_count = 2", "count_error = 0"]


def test_done_before_fire_fails(tmp_path):
    shutil.copy(CASES / "ring.dat", tmp_path / "top.dat")
    (tmp_path / "top.par").write_text("count = 4\nfire_s = 1.9e-05\ndone_s = 1e-06\n")
    with pytest.raises(MeasureError):
        ringcount.main(tmp_path)


# FILES

@pytest.mark.parametrize("text", ["", "\n\n", "1 2\n", "1.0 2.0\nx y\n", "1 2 3\n2 3 4\n", "1 nan\n2 3\n", "2 1\n1 1\n2 1\n", "1 1\n1 2\n"])
def test_garbled_or_empty_files_fail(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "bad.dat", 1)


def test_a_repeated_time_point_counts_once(tmp_path):
    (tmp_path / "repeated.dat").write_text("1 5\n2 6\n2 7\n3 8\n")
    times, (values,) = read_columns(tmp_path / "repeated.dat", 1, transient=True)
    assert times == [1, 2, 3] and values == [5, 7, 8]


def test_a_repeated_sweep_point_fails(tmp_path):
    (tmp_path / "repeated.dat").write_text("1 5\n2 6\n2 7\n3 8\n")
    with pytest.raises(MeasureError, match="neither rises nor falls"):
        read_columns(tmp_path / "repeated.dat", 1)


def test_a_transient_of_one_repeated_point_fails(tmp_path):
    (tmp_path / "one.dat").write_text("1 1\n1 2\n")
    with pytest.raises(MeasureError, match="fewer than two points"):
        read_columns(tmp_path / "one.dat", 1, transient=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_columns(tmp_path / "none.dat", 1)
    with pytest.raises(MeasureError, match="missing"):
        read_settings(tmp_path / "none.par", ["step_s"])


@pytest.mark.parametrize("text", ["", "step = 1\n", "step_s 1\n", "step_s = soon\n"])
def test_garbled_settings_fail(tmp_path, text):
    (tmp_path / "bad.par").write_text(text)
    with pytest.raises(MeasureError):
        read_settings(tmp_path / "bad.par", ["step_s"])


@pytest.mark.parametrize("module, files", [
    (loopgain, ["loopgain.dat", "loopgain.par"]), (dropout, ["dropout.dat"]), (ringcount, ["top.dat", "top.par"])])
def test_each_command_fails_on_an_empty_folder(tmp_path, module, files):
    with pytest.raises(MeasureError):
        module.main(tmp_path)


def test_latched_count_out_of_range_fails(tmp_path):
    shutil.copy(CASES / "ring.dat", tmp_path / "top.dat")
    (tmp_path / "top.par").write_text("count = 40\nfire_s = 1e-06\ndone_s = 1.9e-05\n")
    with pytest.raises(MeasureError):
        ringcount.main(tmp_path)
