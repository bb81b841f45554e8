"""Signed margins and peak-to-peak windows."""

import math

import numpy
import pytest

from mahlo import measure


def log_grid(low=1e3, high=1e9, per_decade=200):
    decades = math.log10(high / low)
    return numpy.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)


def bisect(function, low, high, steps=200):
    """Root of a function that changes sign once between low and high, in log frequency."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Read a negative margin as negative

def three_pole(freq, gain=100.0, pole=1e5):
    s = 1j * numpy.asarray(freq) / pole
    return gain / (1 + s) ** 3


def test_three_pole_loop_past_180_reads_negative():
    freq = log_grid(1e2, 1e8)
    found = measure.crossings(freq, three_pole(freq))
    assert len(found) == 1

    # exact crossing of 100 / (1 + s/p)^3
    x = math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    assert expected < -50
    assert found[0].direction == "falling"
    assert found[0].frequency == pytest.approx(1e5 * x, rel=0.01)
    assert found[0].phase_margin == pytest.approx(expected, abs=0.5)
    assert measure.phase_margin(freq, three_pole(freq)).phase_margin < 0


def test_margin_just_past_180_is_not_folded_to_positive():
    # a loop 20 degrees past -180 must read -20, never +20 or 340
    freq = log_grid(1e3, 1e7)
    level = -20 * numpy.log10(freq / 1e5)
    phase = numpy.full(freq.shape, -200.0)
    phase[freq < 1e4] = -100.0
    gain = 10 ** (level / 20) * numpy.exp(1j * numpy.radians(phase))
    crossing = measure.phase_margin(freq, gain)
    assert crossing.phase_margin == pytest.approx(-20, abs=0.5)


# Return both crossings of an inner loop

def inner_loop(freq, zero, poles):
    """A differentiating inner loop: rises through 0 dB, then falls through it."""
    s = 1j * numpy.asarray(freq)
    gain = s / zero
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


def exact_crossings(zero, poles):
    """Rising and falling 0 dB frequencies of inner_loop, each with its signed margin."""
    magnitude = lambda f: abs(inner_loop(numpy.array([f]), zero, poles)[0]) - 1
    margin = lambda f: 180 + 90 - sum(math.degrees(math.atan(f / pole)) for pole in poles)
    rising = bisect(magnitude, 1e3, 1e6)
    falling = bisect(magnitude, 2e6, 1e9)
    return (rising, margin(rising)), (falling, margin(falling))


@pytest.mark.parametrize("zero, poles, sign", [(2e4, (1e6, 1e7, 1e7, 1e7), -1), (1e5, (1e6, 3e7, 6e7), 1)])
def test_inner_loop_returns_rising_and_falling_crossing_with_signs(zero, poles, sign):
    freq = log_grid()
    gain = inner_loop(freq, zero, poles)
    found = measure.crossings(freq, gain)
    assert [crossing.direction for crossing in found] == ["rising", "falling"]

    expected = exact_crossings(zero, poles)
    for crossing, (frequency, margin) in zip(found, expected):
        assert crossing.frequency == pytest.approx(frequency, rel=0.01)
        assert crossing.phase_margin == pytest.approx(margin, abs=0.5)
    assert found[0].phase_margin > 180

    # the falling crossing carries the sign, and is the one picked
    assert expected[1][1] * sign > 30
    assert found[1].phase_margin * sign > 30
    assert measure.phase_margin(freq, gain) == found[1]


# Check peak-to-peak windows

def test_peak_to_peak_window():
    time = numpy.linspace(0, 10e-6, 1001)
    values = numpy.where(time < 5e-6, 0.0, 1.0) + 0.1 * numpy.sin(2 * math.pi * 1e6 * time)
    assert measure.peak_to_peak(time, values, 0, 4e-6) == pytest.approx(0.2, rel=1e-3)
    assert measure.peak_to_peak(time, values, 4e-6, 6e-6) == pytest.approx(1.2, rel=1e-2)


def test_peak_to_peak_window_outside_run():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.peak_to_peak(time, time, 0, 2e-6)
    with pytest.raises(ValueError):
        measure.peak_to_peak(time, time, 0.6e-6, 0.5e-6)
