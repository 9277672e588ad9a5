"""Loop gain by double injection, and settling time of a start-up."""

import math

import numpy as np

from ikaringmod.measure import MeasureError


# input checks

def _array(name, values, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds non-numeric values") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be a 1-D sequence of at least two values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _scale(name, values):
    scale = _array(name, values)
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name} does not increase")
    return scale


def _complex_set(frequency, **waves):
    frequency = _scale("frequency", frequency)
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    arrays = []
    for name, wave in waves.items():
        array = _array(name, wave, complex_ok=True)
        if array.size != frequency.size:
            raise MeasureError(f"{name} has {array.size} points, frequency has {frequency.size}")
        arrays.append(array)
    return frequency, arrays


# loop gain

def double_injection(frequency, driven_voltage, return_voltage, driven_current, return_current):
    """Loop gain T(f) from a voltage and a current injection at one break.

    The loop is broken between a return side (the amplifier output) and a
    driven side (the network that feeds back to the amplifier input). With
    a series voltage source, driven_voltage and return_voltage are the
    node voltages on either side. With a shunt current source into the
    joined break, driven_current and return_current are the currents from
    the break into either side. Middlebrook's combination of the voltage
    ratio Tv = -v_return / v_driven and the current ratio
    Ti = i_return / i_driven is exact for a bilateral break, and T is
    positive at low frequency for negative feedback.
    """
    frequency, (v_driven, v_return, i_driven, i_return) = _complex_set(
        frequency, driven_voltage=driven_voltage, return_voltage=return_voltage,
        driven_current=driven_current, return_current=return_current)
    if np.any(v_driven == 0) or np.any(i_driven == 0):
        raise MeasureError("driven-side voltage or current is zero at some frequency")

    voltage_ratio = -v_return / v_driven
    current_ratio = i_return / i_driven
    denominator = voltage_ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (voltage_ratio * current_ratio - 1.0) / denominator


def low_frequency_gain_db(frequency, loop_gain):
    """|T| in dB at the lowest frequency of the sweep."""
    frequency, (loop_gain,) = _complex_set(frequency, loop_gain=loop_gain)
    magnitude = abs(loop_gain[int(np.argmin(frequency))])
    if magnitude == 0:
        raise MeasureError("loop gain is zero at the lowest frequency")
    return 20.0 * math.log10(magnitude)


# start-up

def settling_time(time, wave, final, tolerance, start):
    """Time (s) from start until wave stays within tolerance (a share) of final.

    Linear interpolation finds the last exit from the band. Raises if the
    record ends outside the band or start lies outside the record.
    """
    time = _scale("time", time)
    wave = _array("wave", wave)
    if wave.size != time.size:
        raise MeasureError(f"wave has {wave.size} points, time has {time.size}")
    final = _number("final value", final)
    tolerance = _number("tolerance", tolerance)
    start = _number("start", start)
    if final == 0:
        raise MeasureError("final value must be non-zero")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance:g} must lie between 0 and 1")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")

    band = tolerance * abs(final)
    after = time > start
    wave = np.concatenate(([np.interp(start, time, wave)], wave[after]))
    time = np.concatenate(([start], time[after]))
    error = np.abs(wave - final) - band
    if error[-1] > 0:
        raise MeasureError(f"wave ends {abs(wave[-1] - final) / abs(final):.1%} from its final value, "
                           f"outside the {tolerance:.1%} band")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    fraction = error[index] / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)
