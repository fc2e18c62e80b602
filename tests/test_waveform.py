# ----------------------------------------------------------------------------
# test_waveform.py : crossings, edges, bands and charge on known vectors
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from uvhat.measure.waveform import (MeasureError, Wave, charge, crossing, edge, full_ramp,
                                    stays)

THRESHOLDS = {"output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}


def ramp(start, duration, vdd=1.8, rising=True, stop=10.0, step=0.001):
    time = np.arange(0.0, stop, step)
    value = np.clip((time - start) / duration, 0.0, 1.0) * vdd
    return time, value if rising else vdd - value


def test_full_ramp_of_a_20_80_slew():
    assert full_ramp(0.6) == pytest.approx(1.0)


def test_rising_and_falling_edges_of_a_straight_ramp():
    time, value = ramp(2.0, 1.0)
    found = edge(time, value, 1.8, True, 0.0, THRESHOLDS)
    assert found["t50"] == pytest.approx(2.5, abs=1e-6)
    assert found["transition"] == pytest.approx(0.6, abs=1e-6)
    time, value = ramp(2.0, 1.0, rising=False)
    found = edge(time, value, 1.8, False, 0.0, THRESHOLDS)
    assert found["t50"] == pytest.approx(2.5, abs=1e-6)
    assert found["transition"] == pytest.approx(0.6, abs=1e-6)
    assert edge(time, value, 1.8, True, 0.0, THRESHOLDS) is None


def test_crossing_respects_its_window():
    time, value = ramp(2.0, 1.0)
    assert crossing(time, value, 0.9, True, after=2.6) is None
    assert crossing(time, value, 0.9, True, before=2.4) is None
    assert crossing(time, value, 0.9, True, after=2.4) == pytest.approx(2.5)


def test_garbled_vectors_fail():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0], 0.5, True)
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, float("nan")], 0.5, True)


def test_band_just_inside_and_just_past():
    time = np.linspace(0.0, 1.0, 101)
    value = np.full_like(time, 0.179)
    assert stays(time, value, -0.18, 0.18, 0.0, 1.0)
    value[50] = 0.181
    assert not stays(time, value, -0.18, 0.18, 0.0, 1.0)
    with pytest.raises(MeasureError):
        stays(time, value, -0.18, 0.18, 2.0, 3.0)


def test_charge_of_a_capacitor_against_hand_calculation():
    # i = C dv/dt for 2 fF over a 1.8 V ramp of 0.5 ns: Q = C V = 3.6 fC
    time = np.linspace(0.0, 2.0, 2001)
    current = np.where((time >= 0.5) & (time <= 1.0), 2e-15 * 1.8 / 0.5e-9, 0.0)
    assert charge(time, current, 0.4, 1.1) * 1e-9 == pytest.approx(3.6e-15, rel=2e-3)
    with pytest.raises(MeasureError):
        charge(time, current, 1.5, 2.5)


def test_wave_refuses_an_edge_before_the_last():
    wave = Wave(0.0)
    wave.ramp(1.0, 0.1, 1.8)
    with pytest.raises(MeasureError):
        wave.ramp(0.5, 0.1, 0.0)
    assert wave.points == [(0.0, 0.0), (1.0, 0.0), (1.1, 1.8)]
