import math

import numpy as np

import records

SWEEP_END = 1.0          # V, the gain curve must reach past this in both signs
CLIP_GAIN_DB = 40.0
GAIN_ORDER = 6
FIT_SPAN = 0.6           # V, where the gain polynomial's error is reported
SKIP = 2                 # leading transfers left out of the transfer fit
MINIMUM_TRANSFERS = 4
SETTLE_FROM = 3e-3       # V of error where the linear settling fit starts
SETTLE_TO = 0.3e-3       # and where it ends
LONG_PHASE = 300e-9      # a phase 2 longer than this is a step of the step response


class FitError(Exception):
    pass


# READING

def read_columns(path, names):
    columns = records.read_table(path, names, FitError)
    return {name: np.array(values) for name, values in columns.items()}


# GAIN CURVE

def incremental_gain(output, differential_input):
    """Sweep points in output order: the output between each pair, and -d(output)/d(input) there."""
    output = np.asarray(output, dtype=float)
    differential_input = np.asarray(differential_input, dtype=float)
    order = np.argsort(output)
    output, differential_input = output[order], differential_input[order]
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -np.diff(output) / np.diff(differential_input)
    return (output[1:] + output[:-1]) / 2, gain


def gain_curve(output, differential_input):
    """Incremental gain A = -d(output)/d(input) of a DC sweep, its clip points and its fit in dB."""
    if len(output) < GAIN_ORDER + 3 or len(output) != len(differential_input):
        raise FitError(f"the gain curve has {len(output)} points")
    if min(output) > -SWEEP_END or max(output) < SWEEP_END:
        raise FitError(f"incomplete gain curve, the output spans {min(output):+.3f} to "
                       f"{max(output):+.3f} V, it must reach past -{SWEEP_END} and +{SWEEP_END} V")

    middle, gain = incremental_gain(output, differential_input)
    inside = np.abs(middle) <= SWEEP_END
    wrong = ~((gain[inside] > 0) & np.isfinite(gain[inside]))
    if np.any(wrong):
        bad = middle[inside][wrong][0]
        raise FitError(f"the gain curve has no positive gain at {bad:+.3f} V")
    gain_db = 20 * np.log10(gain)

    # clip where the gain first falls below 40 dB on each side of the centre, or at the sweep's end
    centre = int(np.argmin(np.abs(middle)))
    clip_high = clip_low = None
    for index in range(centre, len(middle) - 1):
        if middle[index + 1] > SWEEP_END:
            break
        if gain_db[index + 1] < CLIP_GAIN_DB <= gain_db[index]:
            clip_high = crossing(middle, gain_db, index, index + 1)
            break
    for index in range(centre, 0, -1):
        if middle[index - 1] < -SWEEP_END:
            break
        if gain_db[index - 1] < CLIP_GAIN_DB <= gain_db[index]:
            clip_low = crossing(middle, gain_db, index - 1, index)
            break
    if gain_db[centre] < CLIP_GAIN_DB:
        raise FitError(f"the gain at the centre is {gain_db[centre]:.1f} dB, below {CLIP_GAIN_DB} dB")
    clip_high = SWEEP_END if clip_high is None else clip_high
    clip_low = -SWEEP_END if clip_low is None else clip_low

    # polynomial in dB between the clip points
    used = (middle >= clip_low) & (middle <= clip_high)
    coefficients = np.polyfit(middle[used], gain_db[used], GAIN_ORDER)[::-1]
    error = np.abs(polynomial(coefficients, middle) - gain_db)
    near = used & (np.abs(middle) <= FIT_SPAN)
    return {
        "coefficients": [float(value) for value in coefficients],
        "clip_low": float(clip_low),
        "clip_high": float(clip_high),
        "centre_db": float(gain_db[centre]),
        "least_db": float(gain_db[used].min()),
        "fit_error_db": float(error[near].max()),
    }


def crossing(x, y, first, second):
    share = (y[first] - CLIP_GAIN_DB) / (y[first] - y[second])
    return x[first] + share * (x[second] - x[first])


def polynomial(coefficients, x):
    return sum(value * np.asarray(x, dtype=float) ** power for power, value in enumerate(coefficients))


def gain(coefficients, output):
    return 10 ** (polynomial(coefficients, output) / 20)


# STEP RESPONSE

def long_phases(time, clock, supply):
    """Index ranges (fall, last point) of the transfer phases lengthened to LONG_PHASE or more."""
    high = np.asarray(clock, dtype=float) > supply / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    phases = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) and time[later[0]] - time[fall] >= LONG_PHASE:
            phases.append((fall, later[0] - 1))
    return phases


def step_response(time, output, clock, supply):
    """Slew rate and settling time constant from the lengthened transfer phases."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)

    slews, constants = [], []
    for fall, end in long_phases(time, clock, supply):
        window = slice(fall, end + 1)
        final = output[end]
        moved = final - output[fall]
        if abs(moved) < 0.1:
            raise FitError(f"the step at {time[fall] * 1e9:.0f} ns moved {moved * 1e3:.1f} mV")
        direction = math.copysign(1.0, moved)

        # slewing: the fastest move towards the final value (the first, wrong-way kick is left out)
        rate = direction * np.diff(output[window]) / np.diff(time[window])
        slews.append(float(rate.max()))

        # linear settling: log of the error from its last exit above 3 mV down to 0.3 mV
        error = np.abs(output[window] - final)
        after = np.flatnonzero(error > SETTLE_FROM)
        if not len(after):
            raise FitError(f"the step at {time[fall] * 1e9:.0f} ns never leaves {SETTLE_FROM * 1e3} mV")
        start = after[-1] + 1
        below = np.flatnonzero(error[start:] < SETTLE_TO)
        if not len(below):
            raise FitError(f"the step at {time[fall] * 1e9:.0f} ns never settles to {SETTLE_TO * 1e3} mV")
        stop = start + below[0]
        if stop - start < 5:
            raise FitError(f"the step at {time[fall] * 1e9:.0f} ns has {stop - start} points to fit")
        seconds = time[window][start:stop]
        slope = np.polyfit(seconds, np.log(error[start:stop]), 1)[0]
        if slope >= 0:
            raise FitError(f"the step at {time[fall] * 1e9:.0f} ns does not settle")
        constants.append(-1 / slope)

    if len(slews) != 2:
        raise FitError(f"the step response has {len(slews)} long transfer phases, 2 are needed")
    return {"slew": min(slews), "tau": max(constants)}


def unsettled(step, window, slew, tau):
    """Part of a step not yet settled after window seconds: slewing, then a single pole."""
    size = abs(step)
    if size == 0:
        return 0.0
    linear = min(size, slew * tau)
    slewing = (size - linear) / slew
    if slewing >= window:
        return math.copysign(size - slew * window, step)
    return math.copysign(linear * math.exp(-(window - slewing) / tau), step)


# TRANSFER FIT

def fit_transfer(record, release, ratio, coefficients, slew, tau, window, skip=SKIP):
    """k and vos from a characterization record, after the finite-gain and settling terms.

    The record holds, per cycle, the input, reference and bit taken in that cycle and the output
    at the end of its phase 1. Transfer t (from 1) happens in cycle release + t - 1.
    """
    cycles = [int(round(value)) for value in record["cycle"]]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise FitError("the characterization record's cycles are not consecutive")
    first = release - cycles[0]
    if first < 0:
        raise FitError(f"the characterization record starts after the release (cycle {release})")
    rows = range(first + skip, len(cycles) - 1)
    if len(rows) < MINIMUM_TRANSFERS:
        raise FitError(f"the characterization record leaves {len(rows)} transfers to fit")

    ideal, response = [], []
    for row in rows:
        state = record["vout"][row]
        sign = 1.0 if record["bit"][row] > 0.5 else -1.0
        increment = record["vout"][row + 1] - state
        ideal.append(record["vid"][row] - sign * record["vref"][row])
        response.append(increment + ratio * state / gain(coefficients, state)
                        + unsettled(increment, window, slew, tau))

    ideal = np.array(ideal)
    response = np.array(response)
    if ideal.max() - ideal.min() < 0.5:
        raise FitError("the characterization inputs span too little to fit k")
    k, offset = np.polyfit(ideal, response, 1)
    residual = np.abs(response - (k * ideal + offset)).max()
    return {"k": float(k), "vos": float(offset), "residual": float(residual), "transfers": len(rows)}
