import numpy as np

from .wave import waveform


def _window(time, values, start, stop, label):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{label} window [{start:.6e}, {stop:.6e}] holds fewer than 2 points")
    return time[inside], values[inside]


def step_height(time, values, edge, before, after):
    """Step at the instant edge from straight-line fits over the windows before and after, both extended to it.

    A slow drift on either side (a high-pass return) is taken out to first order."""
    time, values = waveform(time, values)
    if not before[1] <= edge <= after[0]:
        raise ValueError("the windows must lie before and after the edge")
    fits = [np.polyfit(*_window(time, values, *window, label), 1) for window, label in
            ((before, "before"), (after, "after"))]
    return float(np.polyval(fits[1], edge) - np.polyval(fits[0], edge))


def settling_time(time, values, step, final, tolerance):
    """Time after the step instant at which values last leave final +- tolerance; fails if they end outside."""
    time, values = waveform(time, values)
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} must be positive")
    if not time[0] <= step < time[-1]:
        raise ValueError(f"step {step:.6e} lies outside the waveform")
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise ValueError(f"still {values[-1] - final:+.6g} from the final value at the end")
    late = np.nonzero(outside & (time >= step))[0]
    if late.size == 0:
        return 0.0
    # interpolate the return into the band after the last point outside
    index = late[-1]
    distance = np.abs(values[index:index + 2] - final)
    fraction = (distance[0] - tolerance) / (distance[0] - distance[1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - step)


def exponential_tau(time, values, step, final, upper=0.7, lower=0.05):
    """First-order time constant from a straight-line fit of log |values - final| after the step.

    Only the part between the upper and lower fractions of the starting distance is fitted,
    which leaves out the start of the edge and the floor of the solver's error."""
    time, values = waveform(time, values)
    if not 0 < lower < upper <= 1:
        raise ValueError(f"fractions {lower} and {upper} must satisfy 0 < lower < upper <= 1")
    after = time >= step
    if not after.any():
        raise ValueError(f"step {step:.6e} lies after the waveform")
    distance = np.abs(values - final)
    initial = np.interp(step, time, distance)
    inside = after & (distance <= upper * initial) & (distance >= lower * initial)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 points of the step between the fitted fractions")
    slope = np.polyfit(time[inside], np.log(distance[inside]), 1)[0]
    if not slope < 0:
        raise ValueError("the step does not decay toward its final value")
    return float(-1 / slope)


def _frequency_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("frequency and response must be 1-d arrays of equal length, at least 3")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response must be finite and nonzero")
    return frequency, response


def highpass_tau(frequency, response):
    """Time constant of a first-order high-pass, 1 / (2 pi f) where its phase advance falls through 45 degrees.

    The phase is taken against the sign of the response where its magnitude peaks, so an
    inverting stage gives the same time constant."""
    frequency, response = _frequency_response(frequency, response)
    peak = int(np.argmax(np.abs(response)))
    advance = np.degrees(np.unwrap(np.angle(response * np.sign(response[peak].real))))
    advance -= 360 * np.round(advance[peak] / 360)
    below = np.nonzero((advance[:-1] > 45) & (advance[1:] <= 45))[0]
    if below.size != 1:
        raise ValueError(f"phase advance falls through 45 degrees {below.size} times, not once")
    index = below[0]
    logs = np.log(frequency[index:index + 2])
    fraction = (advance[index] - 45) / (advance[index] - advance[index + 1])
    corner = np.exp(logs[0] + fraction * (logs[1] - logs[0]))
    return float(1 / (2 * np.pi * corner))


def two_pole_fit(frequency, response, floor=0.5):
    """Time constants (larger first) of k / ((1 + s t1) (1 + s t2)) fitted to a low-pass response.

    k is the response at the lowest frequency; the fit takes the points whose magnitude is at
    least floor of it, as a least-squares fit of k / H = 1 + s (t1 + t2) + s^2 t1 t2."""
    frequency, response = _frequency_response(frequency, response)
    ratio = response[0] / response
    inside = np.abs(response) >= floor * np.abs(response[0])
    if not inside[0] or np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 points above the floor")
    omega = 2 * np.pi * frequency[inside]
    ratio = ratio[inside]
    total = float(np.sum(omega * ratio.imag) / np.sum(omega ** 2))
    product = float(np.sum(omega ** 2 * (1 - ratio.real)) / np.sum(omega ** 4))
    if not total > 0 or not product > 0:
        raise ValueError(f"fit gives t1 + t2 = {total:.3e} and t1 t2 = {product:.3e}, not a low-pass")
    root = total ** 2 - 4 * product
    if root < 0:
        raise ValueError("fit gives complex poles")
    return (total + np.sqrt(root)) / 2, (total - np.sqrt(root)) / 2


def unity_crossing(inputs, outputs):
    """Input of a transfer curve at which the output equals it; fails unless there is exactly one."""
    inputs, outputs = waveform(inputs, outputs, "outputs")
    difference = outputs - inputs
    sign = np.sign(difference)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    exact = np.nonzero(sign == 0)[0]
    if index.size + exact.size != 1:
        raise ValueError(f"output equals input {index.size + exact.size} times, not once")
    if exact.size:
        return float(inputs[exact[0]])
    index = index[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(inputs[index] + fraction * (inputs[index + 1] - inputs[index]))


def slowest_step(time, values, steps, tolerance):
    """Settling time to within tolerance and first-order time constant of the slowest of several steps.

    steps: (instant, final value) in time order; each step's waveform ends where the next begins."""
    time, values = waveform(time, values)
    if not steps:
        raise ValueError("no steps given")
    results = []
    for index, (instant, final) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        if not stop > instant:
            raise ValueError("steps must be in time order")
        first = max(int(np.searchsorted(time, instant, side="right")) - 1, 0)
        last = int(np.searchsorted(time, stop, side="right"))
        part = slice(first, last)
        results.append((settling_time(time[part], values[part], instant, final, tolerance),
                        exponential_tau(time[part], values[part], instant, final)))
    return max(results)


def period_means(time, values, start, period, count):
    """Mean of values over each of count whole periods from start."""
    time, values = waveform(time, values)
    if not period > 0 or count < 1:
        raise ValueError("period must be positive and count at least 1")
    stop = start + count * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"periods [{start:.6e}, {stop:.6e}] run outside the waveform")
    bounds = start + period * np.arange(count + 1)
    grid = np.union1d(time[(time > start) & (time < stop)], bounds)
    level = np.interp(grid, time, values)
    areas = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    return np.diff(np.interp(bounds, grid, areas)) / period


def geometric_limit(values):
    """Limit of a sequence that converges geometrically, from its last three terms (Aitken)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("at least three finite terms are needed")
    first, second, third = values[-3:]
    change, previous = third - second, second - first
    if change == 0:
        return float(third)
    ratio = change / previous if previous != 0 else np.inf
    if not abs(ratio) < 0.9:
        raise ValueError(f"terms do not converge geometrically (ratio {ratio:.3g})")
    return float(third + change * ratio / (1 - ratio))
