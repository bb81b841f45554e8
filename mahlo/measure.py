"""Bench measurement functions."""

import collections
import math
import numbers

import numpy

Crossing = collections.namedtuple("Crossing", "frequency phase_margin direction")


def frequency_axis(freq, minimum_points=2):
    freq = numpy.asarray(freq)
    if numpy.iscomplexobj(freq):
        if numpy.any(freq.imag != 0):
            raise ValueError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    if freq.ndim != 1 or freq.size < minimum_points:
        raise ValueError(f"frequency needs at least {minimum_points} points in one dimension")
    if not numpy.all(numpy.isfinite(freq)) or numpy.any(freq <= 0):
        raise ValueError("frequency must be finite and positive")
    if numpy.any(numpy.diff(freq) <= 0):
        raise ValueError("frequency must rise strictly")
    return freq


def matching(freq, values, label):
    values = numpy.asarray(values)
    if values.shape != freq.shape:
        raise ValueError(f"{label} has {values.size} points, frequency has {freq.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{label} holds a non-finite value")
    return values


def power_law_integral(f1, f2, p1, p2):
    """Integral of a power density from f1 to f2, taken as p1 (f/f1)^b."""
    span = math.log(f2 / f1)
    slope = math.log(p2 / p1) / span
    x = (slope + 1) * span

    # Take the 1/f limit smoothly, where the closed form divides by zero
    if abs(x) < 1e-9:
        factor = 1 + x / 2
    else:
        factor = math.expm1(x) / x
    return p1 * f1 * span * factor


def power_law_value(f1, f2, p1, p2, f):
    return p1 * math.exp(math.log(p2 / p1) * math.log(f / f1) / math.log(f2 / f1))


def integrate_noise(freq, density, f_low, f_high):
    """Return the rms of a noise density (V/sqrt(Hz)) from f_low to f_high.

    The power density is integrated piecewise as a power law between points,
    which is exact for a white or a 1/f^a segment, and is interpolated the
    same way at the band edges. Raises ValueError when the data does not
    cover the band or holds a non-positive or non-finite value.
    """
    freq = frequency_axis(freq)
    density = matching(freq, density, "density")
    if numpy.iscomplexobj(density):
        raise ValueError("density must be real")
    if numpy.any(density <= 0):
        raise ValueError("density must be positive")
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or not 0 < f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is not a rising pair of frequencies")

    # Accept band edges within rounding of the first and last points
    tolerance = 1e-9
    if f_low < freq[0] * (1 - tolerance) or f_high > freq[-1] * (1 + tolerance):
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is not covered by data "
                         f"from {freq[0]:g} to {freq[-1]:g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])
    power = density.astype(float) ** 2

    # Sum the segments that overlap the band
    total = 0.0
    for k in range(freq.size - 1):
        f1, f2 = freq[k], freq[k + 1]
        start, stop = max(f1, f_low), min(f2, f_high)
        if stop <= start:
            continue
        p_start = power_law_value(f1, f2, power[k], power[k + 1], start)
        p_stop = power_law_value(f1, f2, power[k], power[k + 1], stop)
        total += power_law_integral(start, stop, p_start, p_stop)
    return math.sqrt(total)


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return the loop gain T(f) from Tian's two AC runs with one probe.

    The bench breaks the loop between nodes a and b, where every path of the
    loop passes, and places a 0 V source and a 0 A current source there:

        vprobe b a dc 0 ac {vinject}
        iprobe 0 b dc 0 ac {iinject}

    Node b is both the positive node of vprobe and the node that iprobe
    feeds. It does not matter which side of the loop b is on. The voltage
    run has vinject = 1 and iinject = 0, the current run vinject = 0 and
    iinject = 1. Each run saves v(b) and i(vprobe), in ngspice's sign
    convention (current into the positive node, through the source).

    With D = 2 (i_v v_c - v_v i_c) + v_v + i_c, where v and i are v(b) and
    i(vprobe) and the subscript names the run, T = D / (1 - D).

    T is the return ratio, so a stable negative-feedback loop has T(0) large
    and positive. Tian et al. call -T the loop gain. The phase margin is
    180 degrees plus the phase of T where |T| = 1, with the phase unwrapped
    from its low-frequency value in (-180, 180] degrees.
    """
    arrays = [numpy.asarray(values, dtype=complex)
              for values in (v_voltage_run, i_voltage_run, v_current_run, i_current_run)]
    if len({values.shape for values in arrays}) != 1:
        raise ValueError("the four probe vectors must have the same length")
    if not all(numpy.all(numpy.isfinite(values)) for values in arrays):
        raise ValueError("a probe vector holds a non-finite value")
    v_voltage, i_voltage, v_current, i_current = arrays

    ratio = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gain = ratio / (1 - ratio)
    if not numpy.all(numpy.isfinite(gain)):
        raise ValueError("loop gain is infinite at some frequency")
    return gain


def unwrapped_phase(gain):
    """Phase of gain in degrees, unwrapped, starting in (-180, 180]."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    start = phase[0]
    turns = math.ceil((start - 180) / 360)
    return phase - 360 * turns


def crossings(freq, gain):
    """Return every frequency where |gain| crosses 1, each with its phase margin.

    gain is a complex return ratio such as tian_loop_gain gives. Each
    Crossing holds the frequency, the phase margin in degrees (the unwrapped
    phase less -180) and the direction ("falling" or "rising"), found by
    linear interpolation of dB and phase in log frequency.
    """
    freq = frequency_axis(freq)
    gain = matching(freq, gain, "gain")
    if numpy.any(gain == 0):
        raise ValueError("gain is zero at some frequency")
    level = 20 * numpy.log10(numpy.abs(gain))
    phase = unwrapped_phase(gain)
    above = level > 0

    found = []
    for k in numpy.flatnonzero(above[:-1] != above[1:]):
        fraction = level[k] / (level[k] - level[k + 1])
        log_freq = math.log(freq[k]) + fraction * math.log(freq[k + 1] / freq[k])
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        direction = "falling" if above[k] else "rising"
        found.append(Crossing(math.exp(log_freq), float(margin), direction))
    return found


def phase_margin(freq, gain):
    """Return the crossing with the least phase margin; raise if there is none."""
    found = crossings(freq, gain)
    if not found:
        raise ValueError("loop gain never crosses 0 dB in the swept band")
    return min(found, key=lambda crossing: crossing.phase_margin)


def gain_peaking_db(freq, closed_loop):
    """Return the peak of |closed_loop| over its value at the lowest frequency, in dB."""
    freq = frequency_axis(freq)
    magnitude = numpy.abs(matching(freq, closed_loop, "closed-loop gain"))
    if magnitude[0] == 0:
        raise ValueError("closed-loop gain is zero at the lowest frequency")
    return float(20 * numpy.log10(magnitude.max() / magnitude[0]))


def checked_figures(named):
    if not named:
        raise ValueError("no figures to compare")
    for name, value in named.items():
        if value is None:
            raise ValueError(f"figure '{name}' is missing")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"figure '{name}' is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"figure '{name}' is {value}")
    return [(name, float(value)) for name, value in named.items()]


def worst_min(named):
    """Return (name, value) of the least figure; NaN, infinity or None raises ValueError."""
    return min(checked_figures(named), key=lambda item: item[1])


def worst_max(named):
    """Return (name, value) of the greatest figure; NaN, infinity or None raises ValueError."""
    return max(checked_figures(named), key=lambda item: item[1])


def window(time, values, start, stop):
    """Return the samples of a waveform between two times; raise if the window is not covered."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be vectors of the same length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("the waveform holds a non-finite value")
    if not start < stop or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points lie between {start:g} and {stop:g} s")
    return time[inside], values[inside]


def peak_to_peak(time, values, start, stop):
    """Return max minus min of a waveform between two times; raise if the window is not covered."""
    _, inside = window(time, values, start, stop)
    return float(inside.max() - inside.min())
