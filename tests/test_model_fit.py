"""Tests of the model bench's fitting code (model/fit.py) on signals with known answers."""


import numpy as np
import pytest

from model.fit import FitError, blocks, ekv, ekv_inverse, ekv_slope, fit_ekv, pole_hz, spice_number, table

UT = 0.02585


def test_ekv_fit_recovers_its_law():
    v = np.linspace(0.4, 1.1, 200)
    current = ekv(v, 2e-4, 0.6, 1.3, UT)
    ispec, vt, n, worst = fit_ekv(v, current, UT, "a known law")
    assert ispec == pytest.approx(2e-4, rel=1e-3)
    assert vt == pytest.approx(0.6, abs=1e-3)
    assert n == pytest.approx(1.3, rel=1e-3)
    assert worst < 1e-3


def test_ekv_fit_refuses_what_is_no_law():
    v = np.linspace(0.4, 1.1, 200)
    current = 1e-4 * (1 + 0.5 * np.sin(40 * v))
    with pytest.raises(FitError):
        fit_ekv(v, current, UT, "a wobble")


def test_ekv_slope_and_inverse():
    v = 0.75
    step = 1e-6
    numeric = (ekv(v + step, 2e-4, 0.6, 1.3, UT) - ekv(v - step, 2e-4, 0.6, 1.3, UT)) / (2 * step)
    assert ekv_slope(v, 2e-4, 0.6, 1.3, UT) == pytest.approx(numeric, rel=1e-5)
    assert ekv_inverse(ekv(v, 2e-4, 0.6, 1.3, UT), 2e-4, 0.6, 1.3, UT) == pytest.approx(v, abs=1e-9)


def test_pole_of_one_pole_response():
    f = np.logspace(2, 9, 141)
    response = 30 / (1 + 1j * f / 2.0e6)
    assert pole_hz(f, response) == pytest.approx(2.0e6, rel=0.01)
    # twice the pole must read twice
    assert pole_hz(f, 30 / (1 + 1j * f / 4.0e6)) == pytest.approx(4.0e6, rel=0.01)


def test_pole_missing_fails():
    f = np.logspace(2, 4, 41)
    with pytest.raises(FitError):
        pole_hz(f, 30 / (1 + 1j * f / 1e9))


def test_spice_numbers():
    assert spice_number("30n") == pytest.approx(30e-9)
    assert spice_number("1.6u") == pytest.approx(1.6e-6)
    assert spice_number("2") == 2.0
    with pytest.raises(FitError):
        spice_number("3x")


def test_blocks_must_be_whole(tmp_path):
    data = np.arange(12.0).reshape(6, 2)
    assert len(blocks(data, 3)) == 2
    with pytest.raises(FitError):
        blocks(data, 4)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "good.dat").write_text("1 2 3\n4 5 6\n7 8 9\n")
    assert table(tmp_path, "good.dat", 3).shape == (3, 3)
    (tmp_path / "bad.dat").write_text("1 2 3\n4 five 6\n7 8 9\n")
    with pytest.raises(FitError):
        table(tmp_path, "bad.dat", 3)
    with pytest.raises(FitError):
        table(tmp_path, "good.dat", 2)
    (tmp_path / "nan.dat").write_text("1 2 3\n4 nan 6\n7 8 9\n")
    with pytest.raises(FitError):
        table(tmp_path, "nan.dat", 3)
