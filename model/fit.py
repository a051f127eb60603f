"""Fits of the model's parameters to block runs. Every function here is pure."""

import math

import numpy as np


class FitError(ValueError):
    pass


def _array(values, name, size=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < size:
        raise FitError(f"{name} needs {size} values or more")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds values that are not finite")
    return array


def thermal_voltage(temperature):
    return 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19


# DIVIDER

def divider(vout, fb, current):
    """Ratio fb/vout and total resistance from one operating point."""
    if not all(math.isfinite(value) for value in (vout, fb, current)):
        raise FitError("divider point is not finite")
    if vout <= 0 or not 0 < fb < vout or current <= 0:
        raise FitError(f"divider point out of range: vout {vout}, fb {fb}, current {current}")
    return {"divider_ratio": fb / vout, "divider_resistance": vout / current}


# PASS DEVICE

def softsquare(x, width):
    return (width * np.logaddexp(0.0, x / width)) ** 2


def pass_current(vsg, vsd, ut, pass_is, pass_vth, pass_n, pass_lambda=0.0):
    """Drain current of the pass model: EKV forward less reverse, as in the Verilog-A."""
    pinch = (np.asarray(vsg) - pass_vth) / pass_n
    forward = softsquare(pinch, 2 * ut)
    reverse = softsquare(pinch - vsd, 2 * ut)
    return pass_is * (forward - reverse) / (4 * ut * ut) * (1 + pass_lambda * np.abs(vsd))


def pass_curve(vsg, vsd, current, ut, low=1e-6, high=40e-3, bound=0.15):
    """Specific current, threshold and slope factor from an I(Vsg) sweep, fitted in log current.

    The threshold and slope factor are searched on a grid, and the specific current then has a
    closed form. The fit fails when the rms error of log current exceeds bound.
    """
    vsg = _array(vsg, "vsg", 5)
    vsd = _array(vsd, "vsd", 5)
    current = _array(current, "current", 5)
    if not vsg.shape == vsd.shape == current.shape:
        raise FitError("vsg, vsd and current differ in length")
    used = (current > low) & (current < high)
    if used.sum() < 5:
        raise FitError(f"fewer than five points between {low} and {high} A")
    vsg, vsd, current = vsg[used], vsd[used], current[used]
    best = None
    for slope in np.arange(1.05, 2.5, 0.01):
        thresholds = np.arange(0.1, 1.3, 0.002)[:, None]
        shape = pass_current(vsg[None, :], vsd[None, :], ut, 1.0, thresholds, slope)
        scale = np.mean(np.log(current)[None, :] - np.log(shape), axis=1)
        error = np.log(current)[None, :] - np.log(shape) - scale[:, None]
        rms = np.sqrt(np.mean(error ** 2, axis=1))
        index = int(np.argmin(rms))
        if best is None or rms[index] < best[0]:
            best = (float(rms[index]), float(thresholds[index, 0]), float(slope), float(np.exp(scale[index])))
    rms, threshold, slope, specific = best
    if rms > bound:
        raise FitError(f"pass curve: rms log error {rms:.3f} above {bound}")
    return {"pass_is": specific, "pass_vth": threshold, "pass_n": slope}, rms


def gate_for_current(target, vsd, ut, parameters, vdd):
    """Gate voltage at which the pass model carries target, by bisection."""
    low, high = 0.0, 2.5
    for _ in range(100):
        middle = 0.5 * (low + high)
        if pass_current(middle, vsd, ut, **parameters) < target:
            low = middle
        else:
            high = middle
    return vdd - 0.5 * (low + high)


# ERROR AMPLIFIER

def limited(x, limit):
    return limit * np.tanh(np.asarray(x, dtype=float) / limit)


def pull_up(x, pull, onset, width):
    return pull * 0.5 * (1 + np.tanh((np.asarray(x, dtype=float) - onset) / width))


def balance(fb, current):
    """fb at which the gate current first crosses zero going up."""
    fb = _array(fb, "fb", 3)
    current = _array(current, "current", 3)
    if fb.shape != current.shape:
        raise FitError("fb and current differ in length")
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    if rising.size == 0:
        raise FitError("the gate current does not cross zero in the fb sweep")
    index = int(rising[0])
    x0, x1, y0, y1 = fb[index], fb[index + 1], current[index], current[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def amplifier(fb, current, sink, source, vref, gates, fb_full, current_full, span=3e-3, bound=0.2,
              largest_rout=1e9):
    """Error amplifier from rising fb ramps at the light-load and full-load gate voltages.

    The balance is where the gate current crosses zero, gm the slope within span of it, and the
    output resistance follows from the shift of the balance between the two gate voltages. The
    amplifier is taken as symmetric and limited at the sink current. What the first ramp shows
    above that is the gate pull-up, fitted by its 25 % and 75 % points. The fit fails when the
    model misses the first ramp by more than bound of the source current (rms).
    """
    fb = _array(fb, "fb", 10)
    current = _array(current, "current", 10)
    if fb.shape != current.shape:
        raise FitError("fb and current differ in length")
    if not (math.isfinite(sink) and math.isfinite(source)) or sink <= 0 or source <= sink:
        raise FitError(f"amplifier limits out of range: sink {sink}, source {source}")
    light = balance(fb, current)
    full = balance(fb_full, current_full)
    near = np.abs(fb - light) <= span
    if near.sum() < 3:
        raise FitError("too few points near the balance")
    gm = float(np.polyfit(fb[near], current[near], 1)[0])
    if gm <= 0:
        raise FitError("transconductance is not positive")
    shift = full - light
    step = gates[1] - gates[0]
    # A lower gate draws more current from the output stage, so the balance falls with the gate.
    rout = min(step / (gm * shift), largest_rout) if shift * step > 0 else largest_rout

    x = fb - light
    excess = current - limited(gm * x, sink)
    pull = source - sink
    points = []
    for share in (0.25, 0.75):
        crossing = np.nonzero((x > 0) & (excess >= share * pull))[0]
        if crossing.size == 0:
            raise FitError(f"the pull-up never reaches {share:.0%} of its current")
        points.append(float(x[crossing[0]]))
    width = max((points[1] - points[0]) / (2 * math.atanh(0.5)), 1e-4)
    onset = 0.5 * (points[0] + points[1])
    model = limited(gm * x, sink) + pull_up(x, pull, onset, width)
    rms = float(np.sqrt(np.mean((model - current) ** 2)) / source)
    if rms > bound:
        raise FitError(f"amplifier: rms error {rms:.3f} of the source current, above {bound}")
    return {"gm": gm, "offset": light - vref, "limit": sink, "pull": pull, "pull_onset": onset,
            "pull_width": width, "rout": rout}, rms


def capacitance(current, frequency):
    """Capacitance from the imaginary part of a current at 1 V of AC drive."""
    value = abs(complex(current).imag) / (2 * math.pi * frequency)
    if not math.isfinite(value) or value <= 0:
        raise FitError("capacitance is not positive")
    return value


def miller_current(time, vout, cc, rz):
    """Current into a held gate through Cc and its series resistor as vout moves."""
    time = _array(time, "time", 3)
    vout = _array(vout, "vout", 3)
    if time.shape != vout.shape or np.any(np.diff(time) <= 0):
        raise FitError("time must rise and match vout")
    charge = np.zeros_like(vout)
    tau = cc * rz
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        target = cc * (vout[index] - vout[0])
        charge[index] = (charge[index - 1] + step / tau * target) / (1 + step / tau)
    return np.gradient(charge, time)


# DAMPER PATH

DAMPER_FIXED = {"tau_out": 200e-9, "tau_couple": 1e-6, "clamp": 0.03, "softness": 0.03}
DAMPER_FITTED = ("tau_sense", "onset", "slew", "swing", "threshold", "beta", "limit")
DAMPER_LOG = {"tau_sense", "onset", "slew", "swing", "beta", "limit"}
DAMPER_START = {"tau_sense": 150e-9, "onset": 0.04, "slew": 1e7, "swing": 0.6, "threshold": 0.2,
                "beta": 2e-3, "limit": 100e-6}


def damper_path(time, vout, sign, parameters, step=50e-12):
    """Pulse current of one damper path driven by vout(time), as in the Verilog-A.

    sign is -1 for the undershoot path (it answers a falling vout) and +1 for the overshoot
    path. parameters maps each name to a value or to an array, so several parameter sets run
    side by side. The inverter output is advanced by linearised implicit Euler, because its
    clamp is far stiffer than the step.
    """
    time = _array(time, "time", 3)
    vout = _array(vout, "vout", 3)
    if time.shape != vout.shape or np.any(np.diff(time) <= 0):
        raise FitError("time must rise and match vout")
    values = {**DAMPER_FIXED, **parameters}
    width = np.broadcast(*[np.asarray(values[name], dtype=float) for name in values]).shape
    get = {name: np.broadcast_to(np.asarray(value, dtype=float), width) for name, value in values.items()}
    grid = np.arange(time[0], time[-1], step)
    drive = np.interp(grid, time, vout)
    sense = np.zeros(width)
    out = np.zeros(width)
    gate = np.zeros(width)
    pulse = np.zeros((grid.size,) + width)
    for index in range(1, grid.size):
        change = drive[index] - drive[index - 1]
        sense = (sense + sign * change) / (1 + step / get["tau_sense"])
        onset = np.exp(np.minimum(sense / get["onset"], 80))
        clamp = np.exp(np.minimum((out - get["swing"]) / get["clamp"], 80))
        slope = get["slew"] * (onset * (1 - clamp) - 1) - out / get["tau_out"]
        stiffness = -get["slew"] * onset * clamp / get["clamp"] - 1 / get["tau_out"]
        new_out = out + step * slope / (1 - step * stiffness)
        gate = (gate + new_out - out) / (1 + step / get["tau_couple"])
        out = new_out
        conduct = get["beta"] * softsquare(gate - get["threshold"], get["softness"])
        pulse[index] = get["limit"] * np.tanh(conduct / get["limit"])
    if width == ():
        return np.interp(time, grid, pulse)
    columns = pulse.reshape(grid.size, -1).T
    return np.stack([np.interp(time, grid, column) for column in columns]).reshape(width + time.shape)


def _pack(parameters, largest_swing=None):
    values = []
    for name in DAMPER_FITTED:
        value = parameters[name]
        if name == "swing" and largest_swing is not None:
            value = min(value, 0.95 * largest_swing)
            values.append(math.log(value / (largest_swing - value)))
        else:
            values.append(math.log(value) if name in DAMPER_LOG else value)
    return np.array(values)


def _unpack(vector, largest_swing=None):
    vector = np.asarray(vector)
    found = {name: (np.exp(vector[..., index]) if name in DAMPER_LOG else vector[..., index])
             for index, name in enumerate(DAMPER_FITTED)}
    if largest_swing is not None:
        found["swing"] = largest_swing / (1 + np.exp(-vector[..., DAMPER_FITTED.index("swing")]))
    return found


def damper_fit(records, sign, start=None, iterations=30, bound=0.12, largest_swing=None):
    """Fit one path to records [(time, vout, pulse current)] by Levenberg-Marquardt.

    Parameters are fitted in log form where they must stay positive. With largest_swing the
    inverter swing is fitted in logistic form below it, since the ramps saturate the pulse
    current and leave a swing beyond the supply otherwise undetermined. The fit fails when the
    rms error exceeds bound of the largest measured pulse current.
    """
    if not records:
        raise FitError("no damper records")
    scale = max(float(np.max(np.abs(_array(current, "pulse current", 3)))) for _, _, current in records)
    if scale <= 0:
        raise FitError("the damper never conducts in its records")

    def residuals(vectors):
        sets = _unpack(vectors, largest_swing)
        parts = []
        for time, vout, current in records:
            model = damper_path(time, vout, sign, sets)
            parts.append((model - np.asarray(current)[None, :]) / scale)
        return np.concatenate(parts, axis=1)

    vector = _pack(start or DAMPER_START, largest_swing)
    error = residuals(vector[None, :])[0]
    cost = float(error @ error)
    damping = 1e-2
    for _ in range(iterations):
        delta = 1e-4 * np.maximum(np.abs(vector), 1.0)
        probes = vector[None, :] + np.diag(delta)
        jacobian = ((residuals(probes) - error[None, :]) / delta[:, None]).T
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        # Four damping levels are tried side by side and the best that lowers the cost is kept.
        levels = damping * np.array([0.1, 1.0, 10.0, 100.0])
        trials = np.array([vector - np.linalg.solve(normal + level * np.diag(np.diag(normal) + 1e-12), gradient)
                           for level in levels])
        trial_errors = residuals(trials)
        costs = np.einsum("ij,ij->i", trial_errors, trial_errors)
        costs[~np.isfinite(costs)] = np.inf
        best = int(np.argmin(costs))
        if costs[best] >= cost:
            damping *= 1000
            if damping > 1e6:
                break
            continue
        vector, error, cost = trials[best], trial_errors[best], float(costs[best])
        damping = max(levels[best] / 3, 1e-7)
    rms = math.sqrt(cost / error.size)
    fitted = {name: float(value) for name, value in _unpack(vector, largest_swing).items()}
    if rms > bound:
        raise FitError(f"damper path: rms error {rms:.3f} of the peak current, above {bound}")
    return fitted, rms
