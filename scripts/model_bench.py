#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# model_bench.py: fit the retreg_core model and compare it with transistors
# ---------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "retreg.osdi"
CARD = ROOT / "model" / "retreg_card.spice"
BLOCKS = ROOT / "model" / "benches"
BOR_BENCH = ROOT / "benches" / "bor.sp"
LOADS = (0.0, 5e-4)

# ngspice lines that void a run; measures are listed apart, since every one here is needed
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector"
                   r"|is not a valid|unable to open|could not find a valid modelname"
                   r"|^\s*too (few|many) parameters|^\s*undefined parameter|no such command|out of bounds",
                   re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas\w*\s+\w+\s+\S+.*failed!)", re.I | re.M)


class Run:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise fit.FitError(f"{missing.args[0]} is not set: run through signoff sim") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise fit.FitError(f"{path} is missing")
        if not OSDI.is_file():
            raise fit.FitError(f"{OSDI} is missing: make build/model/retreg.osdi")
        self.cpu = 0.0
        self.cpu_runs = {}

    # ---- decks

    def body(self, path):
        """A deck's lines less its title and .end, with its project includes made absolute."""
        lines = Path(path).read_text().splitlines()[1:]
        out = []
        for line in lines:
            match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
            if match and (ROOT / match[1]).is_file():
                line = f'.include "{ROOT / match[1]}"'
            if line.strip().lower() != ".end":
                out.append(line)
        return out

    def simulate(self, name, lines, params=(), transistors=True):
        """Write NAME.sp in the run folder, run ngspice, and return its log."""
        deck = [f"* {name} at {self.corner}", f'.include "{self.header}"']
        if transistors:
            deck.append(f'.include "{self.netlist}"')
        deck += one_thread(lines)
        deck += [f".param vdd={self.vdd}"] + [f".param {key}={value}" for key, value in params]
        deck.append(".end")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        before = os.times()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                              text=True)
        after = os.times()
        used = (after.children_user - before.children_user) + (after.children_system
                                                               - before.children_system)
        self.cpu += used
        self.cpu_runs[name] = used
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        problems = FATAL.findall(log) or FAILED_MEASURE.findall(log)
        if done.returncode != 0 or problems:
            first = next((line for line in log.splitlines()
                          if FATAL.search(line) or FAILED_MEASURE.search(line)), "")
            raise fit.FitError(f"ngspice run {name} failed (exit {done.returncode}): {first.strip()}"
                               f"; see {self.folder / (name + '.log')}")
        return log

    def data(self, name):
        return fit.read_wrdata(self.folder / name)

    def control(self, lines):
        """A .control section that loads the model first."""
        return [".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames", *lines,
                ".endc"]

    def model_circuit(self, bench):
        """The circuit of a transistor bench with the model in place of retreg_core."""
        lines, inside, found = [], False, False
        for line in self.body(bench):
            word = line.split()[0].lower() if line.split() else ""
            if word == ".control":
                inside = True
            if not inside:
                if word.startswith(".inc") and "retreg_core.spice" in line:
                    continue
                if word.startswith("xdut") and line.split()[-1].lower() == "retreg_core":
                    line = "NDUT " + " ".join(line.split()[1:-1]) + " retreg_fit"
                    found = True
                lines.append(line)
            if word == ".endc":
                inside = False
        if not found:
            raise fit.FitError(f"{bench} has no XDUT instance of retreg_core")
        return lines + [f'.include "{self.folder / "retreg_params.spice"}"', f'.include "{CARD}"']

    def with_output(self, bench, extra):
        """A transistor bench as it is, with lines added at the end of its .control section."""
        lines = self.body(bench)
        ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
        if not ends:
            raise fit.FitError(f"{bench} has no .control section")
        return lines[:ends[-1]] + ["set wr_singlescale", "set wr_vecnames", *extra] + lines[ends[-1]:]


def one_thread(lines):
    """A deck's lines with one solver thread set in each .control section, unless it sets its own."""
    if any("num_threads" in line for line in lines):
        return list(lines)
    out = []
    for line in lines:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    return out


def say(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"  ({note})" if note else ""), flush=True)


# ---------------------------------------------------------------------------------------------------
# block runs and fits
# ---------------------------------------------------------------------------------------------------

def fit_blocks(run):
    params, residuals = {}, {}

    # reference alone
    log = run.simulate("block_ref", run.body(BLOCKS / "ref.sp"))
    vref_op, iref, c_dd, c_own, handoff_ramp = fit.need(
        fit.read_values(log), "vref_op", "iref_a", "c_dd_f", "c_own_f", "handoff_ramp")
    if c_dd < 0:
        raise fit.FitError(f"the supply couples into VREF as a negative capacitance ({c_dd:g} F)")
    if not handoff_ramp < 0.1 * run.vdd:
        raise fit.FitError(f"VREF's own capacitance was read with the soft-start's HANDOFF at "
                           f"{handoff_ramp:g} V, not in RAMP")

    # The forced VREF saw c_dd as well, which the model puts between VDD and VREF.
    c_ref = c_own - c_dd
    if not c_ref > 0:
        raise fit.FitError(f"VREF's own capacitance ({c_own:g} F) is below its coupling from VDD "
                           f"({c_dd:g} F)")
    line, out = run.data("ref_line.txt"), run.data("ref_out.txt")
    found, residual = fit.fit_reference(fit.column(line, "v-sweep"), fit.column(line, "v(vref1)"),
                                        run.vdd, fit.column(out, "v-sweep"),
                                        fit.column(out, "i(vforce)"))
    params.update(found, c_dd=c_dd, c_ref=c_ref)
    residuals.update(residual)

    # amplifier with the bias
    log = run.simulate("block_ea", run.body(BLOCKS / "ea.sp"), [("vcm", f"{vref_op:.6g}")])
    iq_on, iq_off = fit.need(fit.read_values(log), "iq_on_a", "iq_off_a")
    points = fit.read_points(log, "ea_diff") + fit.read_points(log, "ea_level")
    diff = [point for point in points if point[1] == 1.1]
    level = [point for point in points if point[0] == 0]
    found, residual = fit.fit_amplifier(*np.array(diff).T, *np.array(level).T[1:])
    params.update(found)
    residuals.update(residual)

    # pass with the divider
    log = run.simulate("block_pass", run.body(BLOCKS / "pass.sp"))
    g_pd, i_bld, i_pass_off, i_div, fb, bo, c_c, tau_div = fit.need(
        fit.read_values(log), "gpd_s", "ibld_a", "ipd_a", "idiv_a", "fb_v", "bo_v", "cc_f",
        "tau_div_s")
    iv = run.data("pass_iv.txt")
    vg = fit.column(iv, "v-sweep")
    steps = len(vg) // 3
    if steps * 3 != len(vg):
        raise fit.FitError("pass_iv.txt does not hold three sweeps of equal length")
    vdd_levels = np.repeat(run.vdd + np.array([-0.05, 0.0, 0.05]), steps)
    found, residual = fit.fit_follower(vg - 1.0, vdd_levels - 1.0, -fit.column(iv, "i(vdd)"),
                                       fit.thermal_voltage(run.temp))
    params.update(found)
    residuals.update(residual)
    if not (g_pd > 0 and i_bld > 0 and i_div > 0 and 0 < fb < 1 and c_c > 0 and tau_div >= 0):
        raise fit.FitError(f"a pass figure has the wrong sign: g_pd {g_pd:g}, bleeder {i_bld:g} A, "
                           f"divider {i_div:g} A, FB {fb:g} V, Cc {c_c:g} F, tap delay {tau_div:g} s")
    r_div = 1.0 / i_div
    params.update(g_pd=g_pd, r_bld=1.0 / i_bld, r_div=r_div, beta=fb, c_c=c_c,
                  c_fb=tau_div / (fb * (1 - fb) * r_div))

    # soft-start through one cycle
    lag = params["c_c"] / (params["beta"] * params["gm"])
    log = run.simulate("block_ss", run.body(BLOCKS / "ss.sp"),
                       [("vref_dc", f"{vref_op:.6g}"), ("r_lag", f"{lag / 1e-12:.6g}")])
    values = fit.read_values(log)
    (t_release, t_cross, v_cross, v_ramp_ho, vrefh_ho, vref_pre, vref_post, vref_start,
     vref_before, vref_on_end, vref_off, vref_end, i_settle, i_onstate, i_off, c_vref, r_filt,
     t_drive, t_drive_end, handoff2, handoff3, c_dh) = fit.need(
        values, "t_release", "t_cross", "v_cross", "v_ramp_ho", "vrefh_ho", "vref_pre",
        "vref_post", "vref_start", "vref_before", "vref_on_end", "vref_off", "vref_end", "i_settle",
        "i_onstate", "i_off", "c_vref", "r_filt_ohm", "t_drive", "t_drive_end", "handoff2_max",
        "handoff3_min", "c_dh_f")
    if not r_filt > 0:
        raise fit.FitError(f"the reference filter reads {r_filt:g} ohm")
    if not t_cross > t_release:
        raise fit.FitError(f"the ramp crossed the hold at {t_cross:g} s, before its release")
    if abs(vref_start - vref_op) > 5e-3:
        raise fit.FitError(f"the soft-start's run starts with the hold at {vref_start:g} V, not at "
                           f"VREF ({vref_op:g} V)")
    if not handoff2 < 0.1 * run.vdd:
        raise fit.FitError(f"the buffer's copy left RAMP (its HANDOFF reached {handoff2:g} V)")
    if not (handoff3 > 0.9 * run.vdd and c_dh >= 0):
        raise fit.FitError(f"the supply's coupling into the hold reads {c_dh:g} F with its copy's "
                           f"HANDOFF at {handoff3:g} V, not in SETTLE")
    c_ramp = 4e-12
    params.update(i_ramp=c_ramp * v_cross / (t_cross - t_release), c_ramp=c_ramp,
                  v_cmp=v_ramp_ho - vrefh_ho, q_ho=(vref_post - vref_pre) * c_vref, c_hold=c_vref,
                  r_filt=r_filt, c_dh=c_dh, q_en=(vref_before - vref_start) * c_vref,
                  q_dis=(vref_off - vref_on_end) * c_vref)
    cycle_charge = (vref_end - vref_start) * c_vref

    # hold buffer, from its copy's hold while it drives it; the hold and its output's capacitance
    # share charge as the output closes, so the fit starts 0.5 us later
    wave = run.data("ss_buffer.txt")
    found, residual = fit.fit_buffer(fit.column(wave, "time"), fit.column(wave, "v(vrefh2)"),
                                     vref_op, c_vref, t_drive + 0.5e-6, t_drive_end - 1e-6)
    params.update(found)
    residuals.update(residual)

    # brown-out detector: threshold, delays and current from the transistors' bor bench, its load on
    # the hold from a block run with BO at its level in regulation
    bor = fit.read_values(run.simulate("tr_bor", run.body(BOR_BENCH)))
    found, i_bor_off = fit.fit_detector(bor, bo, fb, tau_div)
    params.update(found)
    log = run.simulate("block_bor", run.body(BLOCKS / "bor.sp"),
                       [("vref_dc", f"{vref_op:.6g}"), ("bo_dc", f"{vref_op * bo / fb:.6g}")])
    found, residual = fit.fit_detector_load(fit.read_values(log))
    params.update(found)
    residuals.update(residual)

    # supply parts; currents of a source in ngspice are negative when it delivers
    params.update(i_q=iq_on - iq_off, i_ss=max(i_onstate - i_settle, 0.0),
                  i_pd=iref + i_pass_off - i_off + i_bor_off)
    return params, residuals, {"vref_op": vref_op, "cycle_charge": cycle_charge, "bor": bor}


def write_params(run, params):
    lines = ["* retreg_params.spice: fitted model parameters, written by scripts/model_bench.py",
             f"* corner {run.corner}"]
    lines += [f".param retreg_{name}={value:.9g}" for name, value in params.items()]
    (run.folder / "retreg_params.spice").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------------------------------
# model against transistors
# ---------------------------------------------------------------------------------------------------

def vout_runs(run):
    """VOUT after the wake of benches/vout.sp, model and transistors, at each load."""
    bench = ROOT / "benches" / "vout.sp"
    result = {}
    for load in LOADS:
        tag = load_tag(load)
        model = run.model_circuit(bench) + run.control([
            "save v(vout) v(handoff) v(vdd) v(ndut#vg) v(ndut#vref)",
            "tran 0.2u 400u",
            "meas tran m_vout avg v(vout) from=390u to=400u",
            "meas tran m_vout_350 avg v(vout) from=340u to=350u",
            "meas tran m_vg avg v(ndut#vg) from=390u to=400u",
            "meas tran m_handoff_v find v(handoff) at=399u",
            "meas tran m_vdd_v find v(vdd) at=399u",
            'echo "vout = $&m_vout"', 'echo "vout_350 = $&m_vout_350"', 'echo "vg = $&m_vg"',
            'echo "handoff_v = $&m_handoff_v"', 'echo "vdd_v = $&m_vdd_v"',
            f"wrdata model_vout_{tag}.txt v(vout) v(handoff)"])
        model_values = fit.read_values(run.simulate(f"model_vout_{tag}", model, [("iload", load)],
                                                    False))

        lines = run.with_output(bench, [f"wrdata tr_vout_{tag}.txt v(vout) v(handoff)"])
        tr_values = fit.read_values(run.simulate(f"tr_vout_{tag}", lines, [("iload", load)]))
        result[load] = vout_record(load, model_values, tr_values)
        result[load].update(model_wave=run.data(f"model_vout_{tag}.txt"),
                            tr_wave=run.data(f"tr_vout_{tag}.txt"))
    return result


def wake_difference(run, record):
    model, transistors = record["model_wave"], record["tr_wave"]
    half = 0.5 * run.vdd
    t_model = fit.first_rise(fit.column(model, "time"), fit.column(model, "v(handoff)"), half)
    t_tr = fit.first_rise(fit.column(transistors, "time"), fit.column(transistors, "v(handoff)"), half)
    curves = (fit.column(model, "time"), fit.column(model, "v(vout)"), fit.column(transistors, "time"),
              fit.column(transistors, "v(vout)"))
    difference, when = fit.waveform_difference(*curves, max(t_model, t_tr), 400e-6)
    settled, _ = fit.waveform_difference(*curves, max(t_model, t_tr) + 20e-6, 400e-6)
    return difference, when, settled, t_model, t_tr


def psrr_runs(run):
    bench = ROOT / "benches" / "psrr.sp"
    load = 5e-4
    lines = run.with_output(bench, ["wrdata tr_psrr.txt psrr"])
    transistors = fit.read_values(run.simulate("tr_psrr", lines, [("iload", load)]))
    fit.need(transistors, "psrr_10k_db", "psrr_min_db")
    model = run.model_circuit(bench) + run.control([
        "save v(vout) v(vdd) v(fb) v(handoff) v(ndut#vg)",
        "op",
        "let vg_v = v(ndut#vg)", "let handoff_v = v(handoff)", "let vdd_v = v(vdd)",
        "let vout_v = v(vout)",
        'echo "vg = $&vg_v"', 'echo "handoff_v = $&handoff_v"', 'echo "vdd_v = $&vdd_v"',
        'echo "vout_op = $&vout_v"',
        "ac dec 20 10 10meg",
        "let psrr = -db(v(vout)/v(vdd))",
        "meas ac psrr_10k_db find psrr at=10k",
        "meas ac psrr_min_db min psrr from=10 to=10meg",
        "wrdata model_psrr.txt psrr"])
    values = fit.read_values(run.simulate("model_psrr", model, [("iload", load)], False))
    vg, handoff, vdd = fit.need(values, "vg", "handoff_v", "vdd_v")
    if not (handoff > 0.5 * vdd and vg < vdd - 0.05):
        raise fit.FitError(f"the model's PSRR run is not regulating (handoff {handoff:g} V, VG {vg:g} V)")
    points = {name: (values[name], transistors[name]) for name in ("psrr_10k_db", "psrr_min_db")}
    curve_model, curve_tr = run.data("model_psrr.txt"), run.data("tr_psrr.txt")
    curve = psrr_curve_difference(fit.column(curve_model, "frequency"), fit.column(curve_model, "psrr"),
                                  fit.column(curve_tr, "frequency"), fit.column(curve_tr, "psrr"))
    return points, curve, values, transistors


def pdcycle_runs(run):
    bench = ROOT / "benches" / "pdcycle.sp"
    transistors = fit.read_values(run.simulate("tr_pdcycle", run.body(bench)))
    fit.need(transistors, "vref_drift_uv", "drift_uv")
    model = run.model_circuit(bench) + run.control([
        "save v(vout) v(handoff) v(vdd) v(ndut#vsource)",
        "tran 0.2u 900u",
        "meas tran m_v1 avg v(vout) from=280u to=295u",
        "meas tran m_v3 avg v(vout) from=880u to=895u",
        "meas tran m_r1 avg v(ndut#vsource) from=280u to=295u",
        "meas tran m_r3 avg v(ndut#vsource) from=880u to=895u",
        "meas tran m_h3 find v(handoff) at=890u",
        "let drift_uv = (m_v3 - m_v1)/2*1e6",
        "let vref_drift_uv = (m_r3 - m_r1)/2*1e6",
        'echo "drift_uv = $&drift_uv"', 'echo "vref_drift_uv = $&vref_drift_uv"',
        'echo "handoff_v = $&m_h3"'])
    values = fit.read_values(run.simulate("model_pdcycle", model, [("iload", 5e-4)], False))
    fit.need(values, "vref_drift_uv", "drift_uv", "handoff_v")
    if not values["handoff_v"] > 0.5 * run.vdd:
        raise fit.FitError("the model's PD cycles end without handoff")
    return values, transistors


def detector_runs(run, bench):
    """The model's detector on the bor bench's VOUT waveforms, forced through 1 kohm with ARM high
    from 10 us: a slow fall through the trip point, a 1 us step to 50 mV below it, and a dip there
    for half of t_dg."""
    trip, margin, tdg = fit.need(bench, "bor_trip_v", "bor_margin_pct", "bor_tdg_us")
    regulated = trip / (1 - margin / 100)
    low = trip - fit.BOR_STEP_BELOW
    edge = 0.1e-6 * (trip - low) / (regulated - low)
    hold = 20.1e-6 + 0.5e-6 * tdg - 2 * edge
    waves = {
        "slow": f"0 {regulated:.6g} 20u {regulated:.6g} 30u {0.98 * regulated:.6g} "
                f"430u {0.94 * regulated:.6g} 450u 0.85",
        "step": f"0 {regulated:.6g} 20u {regulated:.6g} 21u {low:.6g}",
        "dip": f"0 {regulated:.6g} 20u {regulated:.6g} 20.1u {low:.6g} {hold:.6g} {low:.6g} "
               f"{hold + 0.1e-6:.6g} {regulated:.6g}",
    }

    # in ON with the follower off (HDR_B high) and the bleeder off, as the detector sees VOUT
    lines = ["Vdd vdd 0 {vdd}", "Von on 0 {vdd}", "Voff off 0 0",
             "Varm arm 0 pwl(0 0 10u 0 10.01u {vdd})"]
    for name, wave in waves.items():
        lines += [f"V{name} force_{name} 0 pwl({wave})", f"R{name} force_{name} vout_{name} 1k",
                  f"N{name} vdd 0 vout_{name} fb_{name} fb_{name} on on off on off on off "
                  f"handoff_{name} arm bor_{name} retreg_fit"]
    lines += [f'.include "{run.folder / "retreg_params.spice"}"', f'.include "{CARD}"']
    lines += run.control([
        "save v(vdd) v(arm) v(vout_slow) v(bor_slow) v(bor_step) v(bor_dip) v(nslow#brown) "
        "v(nstep#brown) v(nstep#deglitch)",
        "tran 0.02u 460u 0 0.05u",
        "meas tran vdd_v find v(vdd) at=1u",
        "let half = 0.5*vdd_v",
        "meas tran arm_min min v(arm) from=11u to=460u",
        "meas tran brown_reg max v(nslow#brown) from=11u to=20u",
        "meas tran bor_reg max v(bor_slow) from=0 to=20u",
        "meas tran trip_v find v(vout_slow) when v(nslow#brown)=0.5 rise=1 td=20u",
        "meas tran t_brown when v(nstep#brown)=0.5 rise=1 td=20u",
        "meas tran t_elapsed when v(nstep#deglitch)=1 rise=1 td=20u",
        "meas tran t_bor when v(bor_step)=$&half rise=1 td=20u",
        "meas tran dip_bor max v(bor_dip) from=20u to=50u",
        "let delay_us = (t_bor - 20e-6)*1e6",
        "let tdg_us = (t_elapsed - t_brown)*1e6",
        "let short_dip = dip_bor gt half",
        *[f'echo "{name} = $&{name}"' for name in (
            "vdd_v", "arm_min", "brown_reg", "bor_reg", "trip_v", "delay_us", "tdg_us",
            "short_dip")]])
    values = fit.read_values(run.simulate("model_bor", lines, transistors=False))
    fit.need(values, "vdd_v", "arm_min", "brown_reg", "bor_reg", "trip_v", "delay_us", "tdg_us",
             "short_dip")
    return values


# ---------------------------------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------------------------------

def load_tag(load):
    return "0" if load == 0 else f"{load * 1e6:.0f}u"


def model_regulating(values):
    """The model's vout run ended in regulation: handoff high, VG below the supply, VOUT settled."""
    vout, vout_350, vg, handoff, vdd = fit.need(values, "vout", "vout_350", "vg", "handoff_v",
                                                 "vdd_v")
    return handoff > 0.5 * vdd and vg < vdd - 0.05 and abs(vout - vout_350) < 2e-3


def transistor_vout(values, load):
    """VOUT and VG of the transistors' vout run, which prints them only in regulation."""
    if "vout" not in values or "vg" not in values:
        raise fit.FitError(f"the transistors' vout run at {load:g} A printed no vout: it did not "
                           "reach regulation")
    return fit.need(values, "vout", "vg")


def vout_record(load, model_values, tr_values):
    """The figures of one load's two vout runs, model and transistors."""
    vout, vg, handoff = fit.need(model_values, "vout", "vg", "handoff_v")
    tr_vout, tr_vg = transistor_vout(tr_values, load)
    return {"model": vout, "transistors": tr_vout, "model_vg": vg, "tr_vg": tr_vg,
            "model_handoff": handoff, "model_ok": model_regulating(model_values)}


def vout_error(records):
    """(load, model - transistors) of the load with the larger VOUT difference; every load's model
    run must be regulating."""
    if not records:
        raise fit.FitError("no vout runs")
    bad = [f"{load:g} A" for load, record in records.items() if not record["model_ok"]]
    if bad:
        raise fit.FitError(f"the model is not regulating at {', '.join(bad)}")
    name, difference = fit.worst_difference({load: (record["model"], record["transistors"])
                                             for load, record in records.items()})
    return name, difference


def vg_error(records, load=5e-4):
    """Model VG less the transistors' VG at one load."""
    if load not in records:
        raise fit.FitError(f"no vout run at {load:g} A")
    return records[load]["model_vg"] - records[load]["tr_vg"]


def worst_of(differences):
    """(key, value) of largest magnitude from {key: value}."""
    if not differences:
        raise fit.FitError("nothing to compare")
    for key, value in differences.items():
        if not np.isfinite(value):
            raise fit.FitError(f"{key}: not a number")
    key = max(differences, key=lambda name: abs(differences[name]))
    return key, differences[key]


def psrr_curve_difference(frequency_model, psrr_model, frequency_tr, psrr_tr):
    """(model - transistors in dB, frequency) where the two PSRR curves differ most, on the
    transistors' points."""
    frequency_model, psrr_model, frequency_tr, psrr_tr = map(
        np.asarray, (frequency_model, psrr_model, frequency_tr, psrr_tr))
    if len(frequency_tr) < 2 or len(frequency_tr) != len(frequency_model) \
            or not np.allclose(frequency_tr, frequency_model, rtol=1e-6):
        raise fit.FitError("the two PSRR runs have different frequencies")
    if len(psrr_model) != len(frequency_model) or len(psrr_tr) != len(frequency_tr):
        raise fit.FitError("a PSRR curve and its frequencies differ in length")
    curve = psrr_model - psrr_tr
    if not np.all(np.isfinite(curve)):
        raise fit.FitError("a PSRR curve holds a value that is not finite")
    k = int(np.argmax(np.abs(curve)))
    return float(curve[k]), float(frequency_tr[k])


def vref_step_ratio(model_step, tr_step):
    """The model's VREF step per PD cycle over the transistors'."""
    if not (np.isfinite(model_step) and np.isfinite(tr_step)):
        raise fit.FitError("a VREF step per cycle is not a number")
    if tr_step == 0:
        raise fit.FitError("the transistors' VREF step per cycle is zero")
    return model_step / tr_step


def vbo_figure(model, bench):
    """State and figure of V_BO: the model's trip point on the slow fall against the bor bench's.
    The model's detector must be armed, with its comparator and BOR low before the fall."""
    vdd, arm, brown, bor, trip = fit.need(model, "vdd_v", "arm_min", "brown_reg", "bor_reg",
                                          "trip_v")
    tr_trip, = fit.need(bench, "bor_trip_v")
    if not (arm > 0.9 * vdd and brown < 0.1 and bor < 0.1 * vdd):
        raise fit.FitError(f"the model's detector is not armed and clear before the fall (ARM "
                           f"{arm:.3g} V, comparator {brown:.3g}, BOR {bor:.3g} V)")
    difference = trip - tr_trip
    return [f"state: slow fall of VOUT, model ARM {arm:.3g} V, comparator {brown:.2g} and BOR "
            f"{bor:.2g} V before it",
            f"vbo_err_mv = {abs(difference) * 1e3:.4f}  (model {trip:.5f} V, bor bench "
            f"{tr_trip:.5f} V, model {difference * 1e3:+.4f} mV)"]


def judged_figures(vout, settled, psrr_curve, model_psrr, model_cycle, tr_cycle, detector):
    """The lines of the figures that the sign-off judges, each after the state it was taken in.

    vout: {load: record of vout_runs}; settled: {load: settled wake difference in V}; psrr_curve:
    (model - transistors in dB, frequency); model_psrr: values of the model's PSRR run;
    model_cycle, tr_cycle: values of the two PD-cycle runs; detector: values of the model's
    detector run and of the bor bench.
    """
    lines = []
    load, difference = vout_error(vout)
    state = "; ".join(f"{load * 1e6:.0f} uA: model handoff {record['model_handoff']:.3g} V, VG "
                      f"{record['model_vg']:.4g} V, transistors VG {record['tr_vg']:.4g} V"
                      for load, record in vout.items())
    lines.append(f"state: {state}")
    lines.append(f"vout_err_mv = {abs(difference) * 1e3:.4f}  (worst vout_{load_tag(load)}, model "
                 f"{difference * 1e3:+.4f} mV)")
    difference = vg_error(vout)
    lines.append(f"vg_err_mv = {abs(difference) * 1e3:.4f}  (500 uA, model {difference * 1e3:+.4f} mV)")
    load, difference = worst_of(settled)
    lines.append(f"wake_settled_err_mv = {abs(difference) * 1e3:.4f}  (worst {load_tag(load)}, model "
                 f"{difference * 1e3:+.4f} mV, from 20 us after handoff to 400 us)")

    vg, handoff, vdd = fit.need(model_psrr, "vg", "handoff_v", "vdd_v")
    if not (handoff > 0.5 * vdd and vg < vdd - 0.05):
        raise fit.FitError(f"the model's PSRR run is not regulating (handoff {handoff:g} V, VG {vg:g} V)")
    difference, at = psrr_curve
    lines.append(f"state: PSRR at 500 uA, model handoff {handoff:.3g} V, VG {vg:.4g} V")
    lines.append(f"psrr_curve_err_db = {abs(difference):.4f}  (model {difference:+.4f} dB at "
                 f"{at:.3g} Hz, largest from 10 Hz to 10 MHz)")

    model_step, handoff = fit.need(model_cycle, "vref_drift_uv", "handoff_v")
    tr_step, = fit.need(tr_cycle, "vref_drift_uv")
    lines.append(f"state: PD cycles, model handoff {handoff:.3g} V at the third")
    lines.append(f"vref_step_ratio = {vref_step_ratio(model_step, tr_step):.4f}  (model "
                 f"{model_step:.4g} uV, transistors {tr_step:.4g} uV per PD cycle)")
    return lines + vbo_figure(*detector)


# ---------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------

def main():
    start = time.process_time()
    run = Run()

    params, residuals, extra = fit_blocks(run)
    write_params(run, params)
    print(f"model parameters at {run.corner} (retreg_params.spice in {run.folder}):")
    for name, value in params.items():
        say(name, value)
    for name, value in residuals.items():
        say(f"residual_{name}", value)
    say("q_cycle_ss", extra["cycle_charge"], "C, net VREF charge of one PD cycle of ss alone")

    vout = vout_runs(run)
    settled = {}
    for load, record in vout.items():
        tag = load_tag(load)
        say(f"vout_model_{tag}", record["model"], "V")
        say(f"vout_tr_{tag}", record["transistors"], "V")
        say(f"vg_model_{tag}", record["model_vg"], "V")
        say(f"vg_tr_{tag}", record["tr_vg"], "V")
        difference, when, settled[load], t_model, t_tr = wake_difference(run, record)
        say(f"wake_diff_mv_{tag}", difference * 1e3, f"largest after handoff, at {when * 1e6:.1f} us")
        say(f"wake_settled_diff_mv_{tag}", settled[load] * 1e3, "largest from 20 us after handoff")
        say(f"handoff_us_model_{tag}", t_model * 1e6)
        say(f"handoff_us_tr_{tag}", t_tr * 1e6)

    points, (curve_difference, at), model_psrr, tr_psrr = psrr_runs(run)
    for name, (model, transistors) in points.items():
        say(f"{name}_model", model)
        say(f"{name}_tr", transistors)
    name, difference = fit.worst_difference(points)
    say("psrr_diff_db", difference, f"largest at the psrr bench's points, {name}")

    model_cycle, tr_cycle = pdcycle_runs(run)
    say("vref_step_uv_model", model_cycle["vref_drift_uv"], "per PD cycle")
    say("vref_step_uv_tr", tr_cycle["vref_drift_uv"], "per PD cycle, benches/pdcycle.sp")
    say("vout_step_uv_model", model_cycle["drift_uv"])
    say("vout_step_uv_tr", tr_cycle["drift_uv"])

    bor = extra["bor"]
    model_bor = detector_runs(run, bor)
    for name in ("trip_v", "delay_us", "tdg_us", "short_dip"):
        say(f"bor_{name}_model", model_bor[name])
        say(f"bor_{name}_tr", *fit.need(bor, f"bor_{name}"), "benches/bor.sp")

    print("cpu of each run (s): " + ", ".join(f"{name} {used:.1f}" for name, used in run.cpu_runs.items()))
    print(f"cpu_s = {time.process_time() - start + run.cpu:.1f}")

    for line in judged_figures(vout, settled, (curve_difference, at), model_psrr, model_cycle,
                               tr_cycle, (model_bor, bor)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
