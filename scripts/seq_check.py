#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# seq_check.py: sequencer co-simulation checked against the state table
# ---------------------------------------------------------------------------------------------------
"""Check a seqcheck waveform (ngspice wrdata, one time column, vector names on the first line).

Usage: seq_check.py WAVEFORM.txt [--cycles]

A reference of the state table runs on the pins' own CLK, PD and HANDOFF and the sequencer's
outputs are held to it. Prints the state line and `errors = N`; with --cycles, the spread of VOUT
at READY as well. Exits 1 on a missing or unreadable waveform.
"""

import argparse
import itertools
import sys

import numpy as np

# ---------------------------------------------------------------------------------------------------
# State table
# ---------------------------------------------------------------------------------------------------

OFF, BIAS, RAMP, SETTLE, ON = range(5)
STATE_NAMES = ["OFF", "BIAS", "RAMP", "SETTLE", "ON"]
OUTPUTS = ["en_bias", "en_amp", "en_ss", "ramp_rst", "hdr_b", "en_bld", "ready"]
ROWS = {
    OFF:    (0, 0, 0, 1, 1, 0, 0),
    BIAS:   (1, 1, 1, 1, 1, 0, 0),
    RAMP:   (1, 1, 1, 0, 0, 1, 0),
    SETTLE: (1, 1, 1, 0, 0, 1, 0),
    ON:     (1, 1, 0, 1, 0, 1, 1),
}
N_REF = 32
N_SET = 32
SYNC_STAGES = 2
PERIOD = 1e-6
VOUT_BAND = 0.02
FINAL_WINDOW = 20e-6
FINAL_ON_LEAST = 100e-6
# A HANDOFF or PD-release edge this close to a CLK edge may be sampled either way
AMBIGUOUS = 5e-9
AMBIGUOUS_MOST = 6
REQUIRED = ["clk", "pd", "handoff", "vout", "vdd"] + OUTPUTS


class WaveformError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------------------------------

def load_waveforms(path):
    """Columns of an ngspice wrdata file by vector name, v(x) read as x; time as 'time'."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: no vector names on the first line")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in header]
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns of data "
                            f"under {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes back or values are not finite")
    # points closer than the printed digits share a time: keep the last of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    waves = {name: data[:, i] for i, name in enumerate(names)}
    missing = [name for name in REQUIRED if name not in waves]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return waves


def crossings(time, values, threshold, rising):
    """Times where values cross threshold upward (rising) or downward, linearly interpolated."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])


def level(time, values, at, vdd):
    """Logic level at the given times: 1, 0, or -1 where the value is between 20% and 80%."""
    v = np.interp(at, time, values)
    return np.where(v > 0.8 * vdd, 1, np.where(v < 0.2 * vdd, 0, -1))


# ---------------------------------------------------------------------------------------------------
# Reference
# ---------------------------------------------------------------------------------------------------

def reference(edges, pd_rises, pd_falls, handoff_at_edge, flips):
    """State timeline [(time, state)] from the pins: PD rising sets OFF at once; the rest moves on
    rising CLK edges. handoff_at_edge[k] is HANDOFF sampled at edge k; flips holds edges whose
    sampled HANDOFF is to be taken the other way (for edges too close to call)."""
    events = [(t, 0, None) for t in pd_rises] + [(t, 1, None) for t in pd_falls]
    events += [(t, 2, k) for k, t in enumerate(edges)]
    events.sort(key=lambda event: (event[0], event[1]))

    timeline = []
    state = None
    pd_high = False
    count = 0
    for t, kind, k in events:
        if kind == 0:
            pd_high = True
            state, count = OFF, 0
            timeline.append((t, OFF))
            continue
        if kind == 1:
            pd_high = False
            count = 0
            continue
        if state is None or pd_high:
            continue
        sampled = bool(handoff_at_edge[k]) ^ (k in flips)
        count += 1
        if state == OFF and count == SYNC_STAGES:
            state, count = BIAS, 0
        elif state == BIAS and count == N_REF:
            state, count = RAMP, 0
        elif state == RAMP:
            count = count if sampled else 0
            if count == SYNC_STAGES:
                state, count = SETTLE, 0
        elif state == SETTLE and count == N_SET:
            state, count = ON, 0
        elif state == ON:
            count = 0
        else:
            continue
        if not timeline or timeline[-1][1] != state:
            timeline.append((t, state))
    return timeline


def state_at(timeline, times):
    starts = np.array([t for t, _ in timeline])
    states = np.array([s for _, s in timeline])
    index = np.searchsorted(starts, times, side="right") - 1
    return np.where(index >= 0, states[np.maximum(index, 0)], -1)


# ---------------------------------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------------------------------

def check(waves):
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    half = 0.5 * vdd
    edges = crossings(time, waves["clk"], half, True)
    pd_rises = crossings(time, waves["pd"], half, True)
    pd_falls = crossings(time, waves["pd"], half, False)
    handoff_rises = crossings(time, waves["handoff"], half, True)
    ready_rises = crossings(time, waves["ready"], half, True)
    handoff_at_edge = level(time, waves["handoff"], edges, vdd) == 1
    if waves["pd"][0] > half:
        pd_rises = np.concatenate(([time[0]], pd_rises))

    # HANDOFF or PD-release edges too close to a CLK edge to call: each is tried both ways
    close = []
    for t in handoff_rises:
        close += [("handoff", int(k)) for k in np.nonzero(np.abs(edges - t) < AMBIGUOUS)[0]]
    for i, t in enumerate(pd_falls):
        close += [("pd", i, int(k)) for k in np.nonzero(np.abs(edges - t) < AMBIGUOUS)[0]]
    close = close[:AMBIGUOUS_MOST]

    best = None
    for choice in itertools.product([False, True], repeat=len(close)):
        flips = set()
        falls = pd_falls.copy()
        for item, flip in zip(close, choice):
            if not flip:
                continue
            if item[0] == "handoff":
                flips.add(item[1])
            else:
                _, i, k = item
                falls[i] = edges[k] + (1e-12 if falls[i] < edges[k] else -1e-12)
        result = check_against(waves, vdd, edges, pd_rises, falls, ready_rises,
                               reference(edges, pd_rises, falls, handoff_at_edge, flips))
        if best is None or result["errors"] < best["errors"]:
            best = result
    best["ambiguous_edges"] = len(close)
    return best


def check_against(waves, vdd, edges, pd_rises, pd_falls, ready_rises, timeline):
    time = waves["time"]
    vout = waves["vout"]
    failures = []

    def fail(t, what):
        failures.append((t, what))

    outputs = np.array([level(time, waves[name], time, vdd) for name in OUTPUTS])

    def outputs_at(t):
        return tuple(int(level(time, waves[name], t, vdd)) for name in OUTPUTS)

    # outputs held to the state table mid-cycle, except within one clock after PD rises
    starts = timeline[0][0] if timeline else np.inf
    samples = edges + 0.5 * PERIOD
    samples = samples[(samples > starts) & (samples < time[-1])]
    expected = state_at(timeline, samples)
    for t, state in zip(samples, expected):
        recent = pd_rises[(pd_rises <= t) & (pd_rises > t - PERIOD)]
        if len(recent):
            continue
        seen = outputs_at(t)
        if seen != ROWS[int(state)]:
            fail(t, f"outputs {seen} in {STATE_NAMES[int(state)]}")

    # OFF within one clock after PD rises
    cuts = []
    for t in pd_rises:
        before = state_at(timeline, np.array([t - 1e-12]))[0]
        clk_high = int(level(time, waves["clk"], t, vdd)) == 1
        cuts.append((t, int(before), clk_high))
        falls = pd_falls[pd_falls > t]
        at = min(t + PERIOD, falls[0] - 1e-9 if len(falls) else np.inf, time[-1])
        if outputs_at(at) != ROWS[OFF]:
            fail(at, f"not OFF {at - t:.2e} s after PD rose")

    # READY at the end of SETTLE only, and each end of SETTLE gives READY
    on_entries = np.array([t for t, state in timeline if state == ON])
    for t in ready_rises:
        if not len(on_entries) or np.min(np.abs(on_entries - t)) > 0.25 * PERIOD:
            fail(t, "READY rose where the state table has no end of SETTLE")
    for t in on_entries:
        if not len(ready_rises) or np.min(np.abs(ready_rises - t)) > 0.25 * PERIOD:
            fail(t, "SETTLE ended without READY")

    # final VOUT, from the last stretch of ON
    ready_high = outputs[OUTPUTS.index("ready")] == 1
    final_on = time[-1] - FINAL_ON_LEAST
    vout_final = None
    if len(ready_rises) and ready_rises[-1] <= final_on and np.all(ready_high[time >= ready_rises[-1] + 1e-8]):
        window = time >= time[-1] - FINAL_WINDOW
        vout_final = float(np.mean(vout[window]))

    # VOUT within 2% of its final value at READY and while READY stays high
    at_ready = []
    if vout_final is not None:
        for t in ready_rises:
            v = float(np.interp(t, time, vout))
            at_ready.append(v)
            if abs(v - vout_final) > VOUT_BAND * vout_final:
                fail(t, f"VOUT {v:.4f} V at READY, final {vout_final:.4f} V")
            later = pd_rises[pd_rises > t]
            end = later[0] if len(later) else time[-1]
            span = (time >= t) & (time <= end)
            worst = float(np.max(np.abs(vout[span] - vout_final)))
            if worst > VOUT_BAND * vout_final:
                fail(t, f"VOUT {worst * 1e3:.1f} mV from final while READY was high")

    visits = [sum(1 for _, state in timeline if state == s) for s in range(5)]
    seen_rows = dut_visits(outputs)
    return {
        "errors": len(failures),
        "failures": failures,
        "visits": visits,
        "dut_visits": seen_rows,
        "cuts": cuts,
        "ready_rises": len(ready_rises),
        "on_entries": len(on_entries),
        "vout_final": vout_final,
        "vout_at_ready": at_ready,
        "end": float(time[-1]),
    }


def dut_visits(outputs):
    """Entries of the sequencer's outputs into each row (RAMP and SETTLE share one)."""
    rows = {ROWS[OFF]: "OFF", ROWS[BIAS]: "BIAS", ROWS[RAMP]: "RAMP or SETTLE", ROWS[ON]: "ON"}
    counts = {name: 0 for name in rows.values()}
    previous = None
    for column in outputs.T:
        name = rows.get(tuple(int(x) for x in column))
        if name is not None and name != previous:
            counts[name] += 1
            previous = name
    return counts


def coverage(result):
    """What the run left out: states not visited, or PD not cut into a state in both clock halves."""
    missing = [f"{STATE_NAMES[s]} not visited" for s in range(5) if result["visits"][s] == 0]
    for s in range(5):
        for clk_high in (True, False):
            if not any(before == s and high == clk_high for _, before, high in result["cuts"]):
                missing.append(f"no PD cut in {STATE_NAMES[s]} with CLK {'high' if clk_high else 'low'}")
    if result["vout_final"] is None:
        missing.append(f"no final VOUT (ON for {FINAL_ON_LEAST * 1e6:.0f} us at the end)")
    elif not 0.9 <= result["vout_final"] <= 1.1:
        missing.append(f"final VOUT {result['vout_final']:.4f} V is not regulated")
    return missing


# ---------------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------------

def report(result, cycles=False):
    lines = []
    visits = " ".join(f"{STATE_NAMES[s]}={result['visits'][s]}" for s in range(5))
    cut_counts = " ".join(
        f"{STATE_NAMES[s]}={sum(1 for _, b, h in result['cuts'] if b == s and h)}"
        f"/{sum(1 for _, b, h in result['cuts'] if b == s and not h)}" for s in range(5))
    dut = " ".join(f"{name.replace(' ', '_')}={n}" for name, n in result["dut_visits"].items())
    final = "none" if result["vout_final"] is None else f"{result['vout_final']:.5f}"
    lines.append(f"state: visits {visits}")
    lines.append(f"state: PD cuts with CLK high/low {cut_counts}")
    lines.append(f"state: sequencer rows entered {dut}")
    lines.append(f"state: ready_rises = {result['ready_rises']} settle_ends = {result['on_entries']} "
                 f"vout_final = {final} ambiguous_edges = {result['ambiguous_edges']} "
                 f"end_us = {result['end'] * 1e6:.1f}")
    for t, what in result["failures"][:20]:
        lines.append(f"failed at {t * 1e6:.3f} us: {what}")
    if len(result["failures"]) > 20:
        lines.append(f"failed: {len(result['failures']) - 20} more")
    missing = coverage(result)
    if missing:
        lines.extend(f"no figure: {what}" for what in missing)
        return lines
    lines.append(f"errors = {result['errors']}")
    if cycles and result["vout_at_ready"]:
        at_ready = np.array(result["vout_at_ready"])
        lines.append(f"vout_ready_min = {at_ready.min():.5f}")
        lines.append(f"vout_ready_max = {at_ready.max():.5f}")
        lines.append(f"vout_ready_sigma_mv = {at_ready.std() * 1e3:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform")
    parser.add_argument("--cycles", action="store_true")
    args = parser.parse_args(argv)
    try:
        waves = load_waveforms(args.waveform)
    except WaveformError as error:
        print(f"seq_check: {error}", file=sys.stderr)
        return 1
    for line in report(check(waves), args.cycles):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
