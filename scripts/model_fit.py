# ---------------------------------------------------------------------------------------------------
# model_fit.py: fits and comparisons of the retreg_core model
# ---------------------------------------------------------------------------------------------------
import math
import re

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


# ---- reading ngspice output

def read_values(text):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:at|from|targ|trig)=.*)?\s*$", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_points(text, tag):
    """The numbers of every line 'TAG number number ...' of an ngspice log, as tuples."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                points.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise FitError(f"unreadable line {line.strip()!r}") from None
    if not points:
        raise FitError(f"no {tag} lines in the run")
    if len({len(point) for point in points}) != 1:
        raise FitError(f"{tag} lines of different lengths")
    return points


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FitError(f"missing from the run: {', '.join(missing)}")
    return [values[name] for name in names]


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): {name: array}."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    names = lines[0]
    rows = []
    for words in lines[1:]:
        if words == names:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}: unreadable line {' '.join(words)!r}") from None
        if len(row) != len(names):
            raise FitError(f"{path}: {len(row)} columns where the header names {len(names)}")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise FitError(f"no column {name} in the data (has {', '.join(table)})")
    return table[name]


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ---- reference

def fit_reference(line_offsets, line_vref, vdd, force_offsets, given_current):
    """vref0 and k_line from VREF over VDD; r_ref from the current that the reference gives a forced
    VREF, over the forcing source's offset."""
    supply = vdd + np.asarray(line_offsets)
    slope, intercept = np.polyfit(supply - 1.8, line_vref, 1)
    line_residual = float(np.sqrt(np.mean((intercept + slope * (supply - 1.8) - line_vref) ** 2)))

    # current that the reference gives the forced node falls as the node is raised
    given = np.asarray(given_current)
    conductance, offset = np.polyfit(force_offsets, given, 1)
    if not conductance < 0:
        raise FitError(f"reference output conductance has the wrong sign ({conductance:.3g} S)")
    r_ref = -1 / conductance
    span = np.ptp(given)
    if span <= 0:
        raise FitError("the forced reference draws no current")
    force_residual = float(np.sqrt(np.mean((offset + conductance * np.asarray(force_offsets)
                                            - given) ** 2)) / span)
    return {"vref0": float(intercept), "k_line": float(slope), "r_ref": float(r_ref)}, \
        {"reference_line_v": line_residual, "reference_output_rel": force_residual}


# ---- amplifier

def amplifier_current(params, diff, vout):
    gm, r_out, i_max, v_os = params
    return i_max * np.tanh(gm * (diff - v_os) / i_max) - vout / r_out


def fit_amplifier(diff, diff_vout, diff_current, level_vout, level_current, centre=5e-3):
    """Gm, r_out, i_max and v_os of the amplifier, in steps.

    diff, diff_vout, diff_current: output current over input difference (INP - INN), at output
    voltages diff_vout; level_vout, level_current: output current over output voltage, inputs equal.
    r_out and the offset come from the second, Gm from the slope within centre of zero, i_max from
    the two limits of the first.
    """
    diff, diff_vout, diff_current, level_vout, level_current = map(
        np.asarray, (diff, diff_vout, diff_current, level_vout, level_current))
    if len(level_vout) < 3 or np.ptp(level_vout) <= 0:
        raise FitError("the amplifier's output sweep is empty")
    slope, intercept = np.polyfit(level_vout, level_current, 1)
    if not slope < 0:
        raise FitError(f"the amplifier's output conductance has the wrong sign ({-slope:.3g} S)")
    r_out = -1 / slope

    near = np.abs(diff) <= centre
    if near.sum() < 3:
        raise FitError("too few points near zero input for the amplifier's slope")
    design = np.column_stack([diff[near], diff_vout[near], np.ones(near.sum())])
    gm = np.linalg.lstsq(design, diff_current[near], rcond=None)[0][0]
    if not gm > 0:
        raise FitError(f"the amplifier's output falls as its input rises ({gm:.3g} S)")
    v_os = -intercept / gm

    high = diff_current[diff >= diff.max() - 1e-9] + diff_vout[diff >= diff.max() - 1e-9] / r_out
    low = diff_current[diff <= diff.min() + 1e-9] + diff_vout[diff <= diff.min() + 1e-9] / r_out
    i_max = 0.5 * (np.mean(high) - np.mean(low))
    if not (i_max > 0 and np.mean(high) > 0 > np.mean(low)):
        raise FitError("the amplifier's output does not limit on both sides")
    if i_max < 3 * gm * centre:
        raise FitError(f"the amplifier limits at {i_max:.3g} A, inside the slope's window")
    if i_max > 0.5 * gm * np.max(np.abs(diff)):
        raise FitError(f"the amplifier does not limit within {np.max(np.abs(diff)):g} V of input")

    params = (gm, r_out, i_max, v_os)
    spread = float(np.sqrt(np.mean((amplifier_current(params, diff, diff_vout) - diff_current) ** 2)))
    level = amplifier_current(params, np.zeros_like(level_vout), level_vout) - level_current
    return {"gm": float(gm), "r_out": float(r_out), "i_max": float(i_max), "v_os": float(v_os)}, \
        {"amplifier_rel": spread / i_max,
         "amplifier_level_rel": float(np.sqrt(np.mean(level ** 2)) / np.ptp(level_current))}


# ---- follower

def follower_current(params, vgs, vds, vt):
    k_pass, v_t, n, lam, sigma = params
    x = (vgs - v_t + sigma * vds) / (2 * n * vt)
    soft = np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    return k_pass * soft ** 2 * (1 + lam * vds)


def fit_follower(vgs, vds, current, vt, low=1e-6, high=1e-3):
    """K, v_t, n, lambda and sigma from the follower's current, fitted in log over low to high."""
    vgs, vds, current = map(np.asarray, (vgs, vds, current))
    keep = (current > low) & (current < high)
    if keep.sum() < 10 or np.ptp(vds[keep]) <= 0:
        raise FitError(f"only {keep.sum()} follower points between {low:g} and {high:g} A, "
                       "or one drain voltage")
    vgs, vds, current = vgs[keep], vds[keep], current[keep]

    def residual(x):
        model = follower_current((10 ** x[0], *x[1:]), vgs, vds, vt)
        return np.log(np.maximum(model, 1e-30)) - np.log(current)

    start = np.array([-4.0, 0.2, 1.4, 0.0, 0.0])
    result = least_squares(residual, start, bounds=([-8, -1, 0.8, 0, 0], [0, 1.5, 4, 2, 0.5]))
    if not result.success:
        raise FitError(f"follower fit failed: {result.message}")
    k_pass, v_t, n, lam, sigma = 10 ** result.x[0], *result.x[1:]
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"k_pass": float(k_pass), "v_t": float(v_t), "n": float(n), "lambda": float(lam),
            "sigma": float(sigma)}, {"follower_log": rms}


# ---- hold buffer

def buffer_distance(elapsed, start, i_buf, g_buf, capacitance):
    """Distance of the hold from its target (VREF + v_buf) while the buffer drives it, from the
    distance start at elapsed = 0. C dx/dt = -i_buf tanh(g_buf x / i_buf) has the solution
    sinh(g_buf x / i_buf) = sinh(g_buf start / i_buf) exp(-g_buf t / C)."""
    scale = i_buf / g_buf
    decay = np.exp(-np.asarray(elapsed) * g_buf / capacitance)
    return scale * np.arcsinh(np.sinh(start / scale) * decay)


def fit_buffer(time, hold, pin, capacitance, start, stop, final=20e-6):
    """v_buf, i_buf and g_buf of the hold buffer from the hold's waveform while the buffer drives it
    from start to stop, the VREF pin held at pin. v_buf is the hold's mean over the last final
    seconds less pin; i_buf and g_buf are fitted to the waveform with the hold's capacitance."""
    time, hold = np.asarray(time, dtype=float), np.asarray(hold, dtype=float)
    if len(time) != len(hold) or not (np.all(np.isfinite(time)) and np.all(np.isfinite(hold))):
        raise FitError("the hold's waveform is not a finite series of equal length")
    if not (capacitance > 0 and stop - start > 2 * final > 0):
        raise FitError(f"no buffer window from {start:g} to {stop:g} s on {capacitance:g} F")
    window = (time >= start) & (time <= stop)
    late = window & (time >= stop - final)
    if window.sum() < 20 or late.sum() < 3:
        raise FitError(f"only {window.sum()} points of the hold while the buffer drives it")
    target = float(np.mean(hold[late]))
    elapsed, distance = time[window] - time[window][0], target - hold[window]
    swing = abs(distance[0])
    if np.ptp(hold[late]) > 0.02 * swing:
        raise FitError(f"the hold does not settle while the buffer drives it (it moves "
                       f"{np.ptp(hold[late]) * 1e3:.3g} mV in the last {final * 1e6:.3g} us)")
    if swing < 0.1:
        raise FitError(f"the hold starts {swing * 1e3:.3g} mV from its final value, too close to "
                       "show the buffer's slew")

    def residual(x):
        return (buffer_distance(elapsed, distance[0], x[0] * 1e-7, x[1] * 1e-6, capacitance)
                - distance) / swing

    result = least_squares(residual, [2.0, 2.0], bounds=([1e-3, 1e-3], [1e3, 1e3]))
    if not result.success:
        raise FitError(f"buffer fit failed: {result.message}")
    i_buf, g_buf = result.x[0] * 1e-7, result.x[1] * 1e-6
    return {"v_buf": target - pin, "i_buf": float(i_buf), "g_buf": float(g_buf)}, \
        {"buffer_rel": float(np.sqrt(np.mean(result.fun ** 2)))}


# ---- brown-out detector

# the bor bench's step: VOUT from regulation to its trip point less 50 mV in 1 us
BOR_STEP_TIME = 1e-6
BOR_STEP_BELOW = 0.05


def fit_detector(bench, k_bo, beta, tau_tap):
    """The detector's parameters from the bor bench's figures (bench, {name: value}), the divider's
    BO tap k_bo and FB tap beta, and the model's tap delay tau_tap. Returns the parameters and the
    detector's current with EN low (A).

    t_bor is what is left of the step's lag (start to the comparator's output) once VOUT has
    crossed the trip point and the tap has followed; the model's first-order comparator crosses
    half its swing after t_bor ln 2.
    """
    trip, margin, offset, iq, lag, tdg, pd = need(
        bench, "bor_trip_v", "bor_margin_pct", "bor_offset_mv", "bor_iq_na", "bor_lag_us",
        "bor_tdg_us", "bor_pd_na")
    if not beta < k_bo < 1:
        raise FitError(f"the BO tap ({k_bo:.5f}) is not between FB ({beta:.5f}) and VOUT")
    if not 0 < margin < 100:
        raise FitError(f"the trip point is {margin:g}% below the regulated VOUT")
    if not (tdg > 0 and iq >= 0 and pd >= 0):
        raise FitError(f"a detector figure has the wrong sign: t_dg {tdg:g} us, current in ON "
                       f"{iq:g} nA, with EN low {pd:g} nA")
    regulated = trip / (1 - margin / 100)
    crossing = BOR_STEP_TIME * (regulated - trip) / (regulated - trip + BOR_STEP_BELOW)
    t_bor = (lag * 1e-6 - crossing - tau_tap) / math.log(2)
    if not t_bor > 0:
        raise FitError(f"the comparator's lag ({lag:g} us) is shorter than the step's crossing "
                       f"({crossing * 1e6:.3g} us) and the tap's delay ({tau_tap * 1e6:.3g} us)")
    return {"k_bo": float(k_bo), "v_bor": offset * 1e-3, "t_bor": float(t_bor), "t_dg": tdg * 1e-6,
            "i_bor": iq * 1e-9}, pd * 1e-9


def fit_detector_load(values, frequency=1e3):
    """The detector's load on the hold from its block run: the charges of its state function
    Q = q_bor_en en + q_bor_low d + q_bor_cross en d (d, the decision, 1 while VOUT is low) from
    the charges moved at its enable with d = 1 (q_on), at d falling with EN high (q_flip), at its
    disable with d = 0 (q_off) and at d rising with EN low (q_drop); and r_bor and c_bor in series
    from the admittance (y_bor_re + j y_bor_im) that VDD sees into the hold at frequency. The
    residuals are the net charge of the whole cycle, which the state function takes as zero, and
    how far the admittance into BO (y_bo_re + j y_bo_im) is from the hold's, which the model takes
    as equal."""
    q_on, q_flip, q_off, q_drop, real, imaginary, bo_real, bo_imaginary = need(
        values, "q_on", "q_flip", "q_off", "q_drop", "y_bor_re", "y_bor_im", "y_bo_re", "y_bo_im")
    impedance = 1 / complex(real, imaginary)
    if not (impedance.real > 0 and impedance.imag < 0):
        raise FitError(f"the supply's path into the hold is not a resistor and a capacitor in "
                       f"series ({real:.3g} + j{imaginary:.3g} S)")
    params = {"q_bor_en": -q_off, "q_bor_low": q_drop, "q_bor_cross": q_on + q_off,
              "c_bor": -1 / (2 * math.pi * frequency * impedance.imag), "r_bor": impedance.real}
    bo_share = abs(complex(bo_real, bo_imaginary) / complex(real, imaginary) - 1)
    return params, {"bor_cycle_c": q_on + q_flip + q_off + q_drop, "bor_coupling_bo_rel": bo_share}


# ---- comparisons

def worst_difference(pairs):
    """The pair (name, difference) of largest magnitude, from {name: (model, transistors)}."""
    if not pairs:
        raise FitError("nothing to compare")
    worst = None
    for name, (model, transistors) in pairs.items():
        if not (math.isfinite(model) and math.isfinite(transistors)):
            raise FitError(f"{name}: not a number")
        difference = model - transistors
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference)
    return worst


def waveform_difference(time_model, model, time_transistors, transistors, start, stop):
    """Largest |model - transistors| from start to stop, on the transistors' time points."""
    time_model, model, time_transistors, transistors = map(
        np.asarray, (time_model, model, time_transistors, transistors))
    if start >= stop:
        raise FitError(f"empty window {start:g} to {stop:g}")
    if time_model[0] > start or time_model[-1] < stop or time_transistors[0] > start \
            or time_transistors[-1] < stop:
        raise FitError("a waveform does not cover the window")
    window = (time_transistors >= start) & (time_transistors <= stop)
    if window.sum() < 2:
        raise FitError("fewer than two points in the window")
    difference = np.interp(time_transistors[window], time_model, model) - transistors[window]
    k = int(np.argmax(np.abs(difference)))
    return float(difference[k]), float(time_transistors[window][k])


def first_rise(time, signal, level):
    """Time at which signal first rises through level, interpolated."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal >= level
    if above[0]:
        raise FitError("the signal starts above the level")
    if not above.any():
        raise FitError("the signal never reaches the level")
    k = int(np.argmax(above))
    t0, t1, s0, s1 = time[k - 1], time[k], signal[k - 1], signal[k]
    return float(t0 + (level - s0) * (t1 - t0) / (s1 - s0))
