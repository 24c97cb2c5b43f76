# Behavioural model of retreg_core

## 1. Model

model/retreg.va is a Verilog-A module named retreg_core with the ports of the transistor-level
retreg_core (VDD VSS VOUT FB INN EN_BIAS EN_AMP EN_SS RAMP_RST CLR HDR_B EN_BLD HANDOFF ARM BOR). OpenVAF
compiles it to build/model/retreg.osdi (`make build/model/retreg.osdi`), and ngspice loads it with
`pre_osdi`. A deck instantiates it as an OSDI device, `NDUT ... retreg_fit`, with the card
model/retreg_card.spice and the parameters that the model bench writes at each corner
(retreg_params.spice in its run folder, `.param retreg_NAME = value`).

No parameter has a usable default. Each defaults to a value outside its range, so a card that
leaves one out stops ngspice with "Parameter NAME is out of bounds" before any analysis, instead of
running on a default (tests/test_model_osdi.py leaves out nine in turn).

The model is continuous in time. Logic inputs are smoothed with tanh over 25 mV either side of
VDD/2, and every state is a capacitor node. Its internal nodes are listed in the table below.

| node | meaning |
|---|---|
| vsource | the reference's output (the VREF net of retreg_core), on its own capacitance |
| vref | the hold capacitor (VREFH) behind the soft-start's filter, the mux's VREF input |
| ramp | the ramp capacitor |
| latch | the HANDOFF latch, 0 to 1 |
| vg | the follower's gate, with Cc |
| rate, enable | time derivatives of the latch and of the comparator's enable, for the charges put on vref |
| brown | the brown-out comparator's output, 0 to 1, high while VOUT is below V_BO |
| deglitch | the deglitch delay, 0 to 2, reaching 1 after t_dg of brown |
| flag | the brown-out flag latch, 0 to 1 |
| coupling | the voltage across c_bor, the detector's path from VDD into the hold |

The hold is precharged as the soft-start does it. In BIAS and RAMP (EN_SS high, HANDOFF low) the
hold buffer is on and its supply current flows. In RAMP alone, until HANDOFF sets, the filter
between VREF and the hold is open and the buffer drives the hold to VREF plus its offset, while
VREF settles on its own capacitance. In every other state the filter is closed and the buffer is
off.

## 2. Equations

The equations follow the architecture's Model section. Rows marked "added" are terms that the
block runs showed to be needed, each explained in section 6.

| part | equation | parameters |
|---|---|---|
| reference | (vsource - vref0 - k_line (VDD - 1.8)) / r_ref into vsource, c_ref on vsource, c_dd from VDD (added) | vref0, k_line, r_ref, c_ref, c_dd |
| filter and hold | (1 - drive) (vsource - vref) / r_filt from vsource to vref (added), c_hold on vref, c_dh from VDD (added) | r_filt, c_hold, c_dh |
| hold buffer | drive i_buf tanh(g_buf (vsource + v_buf - vref) / i_buf) into vref, drive = en_ss (1 - latch) (1 - rst) | v_buf, i_buf, g_buf |
| ramp | c_ramp dV(ramp)/dt = en_ss (1 - rst) i_ramp tanh((VDD - ramp)/0.1 V) - rst g_rst ramp | i_ramp, c_ramp |
| latch | set by tanh((ramp - vref - v_cmp)/v_s) while EN_SS is high, cleared by CLR (dominant), held by a bistable term; HANDOFF = latch VDD | v_cmp |
| charges on vref | q_ho as the latch sets (not returned when CLR clears it); q_en as the soft-start is enabled, q_dis as it is disabled with the latch set (added) | q_ho, q_en, q_dis |
| amplifier | en_amp i_max tanh(Gm (vset - V(INN) - v_os)/i_max) - vg/r_out - hdr g_pd vg into c_c, vset = (1 - latch) ramp + latch vref | gm, r_out, i_max, v_os, c_c, g_pd |
| follower | (1 - hdr) k_pass ln^2(1 + exp((vg - VOUT - v_t + sigma (VDD - VOUT))/(2 n VT))) (1 + lambda (VDD - VOUT)) | k_pass, v_t, n, lambda, sigma (added) |
| bleeder, divider | en_bld VOUT/r_bld, and VOUT to FB to VSS over (1 - beta) r_div and beta r_div, c_fb on FB (added) | r_bld, r_div, beta, c_fb |
| brown-out comparator | brown follows en_amp d with the time constant t_bor, d = 0.5 (1 + tanh((vref + v_bor - BO)/v_s)), BO = FB k_bo / beta | k_bo, v_bor, t_bor |
| deglitch | dD/dt = b (2 - D) ln 2 / t_dg - (1 - b) D / t_latch, b = brown as logic, so D reaches 1 exactly t_dg after brown rises | t_dg |
| flag latch | set by D above 1 while ARM is high, cleared by ARM low (dominant), held by a bistable term; BOR = flag VDD | |
| detector on the hold (added) | charge q_bor_en en_amp + q_bor_low d + q_bor_cross en_amp d on vref; en_amp times the current of r_bor in series with c_bor from VDD into vref, and (1 - k_bo)/(1 - beta) of it into FB | q_bor_en, q_bor_low, q_bor_cross, r_bor, c_bor |
| supply | I(VDD) = en_bias i_q + en_ss i_ss (added) + en_ss (1 - latch) i_buf + en_amp i_bor + i_pd + the follower's current | i_q, i_ss, i_buf, i_bor, i_pd |

The card sets the parameters below to fixed values, which no block run fits.

| parameter | value | reason |
|---|---|---|
| c_ramp | 4 pF | only i_ramp / c_ramp enters the ramp, and i_ramp is fitted for it |
| g_rst | 10 uS | the ramp's reset empties 4 pF within a clock (0.4 us) |
| v_s | 2 mV | the decision width of both comparators, far below v_cmp's 5 mV and the detector's 17 mV of overdrive in regulation |
| t_latch | 10 ns | the time of both latches and of the deglitch's reset, far below a clock and t_dg |
| v_logic | 25 mV | logic inputs switch within 25 mV of half the supply |

The terms below are typed into model/retreg.va. None is a property of the circuit. Each keeps the
equations solvable or normalises a state.

| term | value | reason |
|---|---|---|
| latch node capacitance | 1 pF | the latch is a state from 0 to 1; its charge and currents scale together, so only t_latch sets its speed |
| latch hold term | 0.3 of a tanh over 0.1 | holds 0 and 1 against leakage, small beside the set and clear terms |
| ramp source saturation | tanh over 0.1 V below VDD | the ramp's current source leaves saturation near the supply |
| ramp leak | 1 fS | a DC path for the ramp node in OFF |
| HANDOFF output | 1 kohm to latch times VDD | drives the logic input of the sequencer |
| rate and enable nodes | 1 ohm | hold the time derivatives of the latch and of the enable, in volts |
| line reference | 1.8 V | vref0 is VREF at 1.8 V, so k_line multiplies VDD - 1.8 V |
| brown, deglitch and flag node capacitance | 1 pF | normalise the three states, as for the HANDOFF latch |
| brown as logic | tanh over 0.01 about 0.5 | the deglitch's reset must release sharply: over 0.05 it held the deglitch back and lengthened t_dg by 0.3 us |
| deglitch target | 2, rate ln 2 / t_dg | an exponential approach to 2 crosses 1 after exactly t_dg and has a DC solution with brown high |
| deglitch threshold | tanh over 0.02 about 1 | the set input of the flag latch |
| flag hold term | 0.3 of a tanh over 0.1 | as the HANDOFF latch's |
| BOR output | 1 kohm to flag times VDD | as HANDOFF |
| coupling node capacitance | 1 nF | normalises the node's equation, whose real currents are nanoamperes |

## 3. Block runs

Each parameter comes from a short run of one block with its real loads, at the same corner,
through the sign-off's header and cells (the drawn ref, bias and ea extracted). The decks are in
model/benches/; scripts/model_bench.py runs them and scripts/model_fit.py fits them.

| deck | circuit | parameters |
|---|---|---|
| ref.sp | reference, VREF loaded by the soft-start as in OFF, VOUT at 1 V; VDD stepped by +-0.1 V; a copy with VREF forced +-4 mV around the first and VREFH following it; AC of VDD into the forced VREF; a third copy with the soft-start held in RAMP, AC on its forced VREF | vref0, k_line (line fit), r_ref (slope of the forced current), c_dd (its imaginary part at 1 kHz), c_ref (the third copy's capacitance at 10 Hz less c_dd) |
| ea.sp | bias and amplifier, INP at VREF, OUT held; operating points over INP - INN at OUT = 1.1 V and over OUT at equal inputs; a disabled copy | r_out and v_os (output sweep), gm (+-2 mV), i_max (the two limits at +-0.1 V), i_q |
| pass.sp | pass block with the reference's divider on VOUT = 1 V; VG swept at three supplies; header open with VG at 50 mV; bleeder on and off; divider alone | k_pass, v_t, n, lambda, sigma (log fit from 1 uA to 1 mA), g_pd, r_bld, r_div, beta and k_bo (FB and BO at VOUT = 1 V), c_c (AC at VG), c_fb (the tap's phase at 10 kHz), the pass's part of i_pd |
| ss.sp | bias, soft-start and amplifier (VSET into INP, INN following VSET through Cc/(beta Gm)), VREF fed through 1 Tohm, one PD cycle; a second soft-start with VREF held, its hold from 0 V and CLR high, so that its buffer drives the hold from the end of BIAS; a third in SETTLE with VREF and VREFH held and AC on its supply | i_ramp (ramp time to the hold), v_cmp (ramp at handoff less the hold), q_ho, q_en, q_dis (hold steps times the hold), c_hold, r_filt (AC at the VREF pin), i_ss, the blocks' part of i_pd; v_buf (the second hold's final value less VREF), i_buf and g_buf (fit of its waveform); c_dh (the held VREFH's current at 1 kHz) |
| bor.sp | bias and detector, VREFH and BO held by sources: EN rises with BO at 0 V, BO comes up to its level in regulation, EN falls, BO falls; an enabled copy with AC on VDD | q_bor_en, q_bor_low, q_bor_cross (charges into the VREFH source at each step), r_bor and c_bor (VDD's admittance into VREFH at 1 kHz) |
| benches/bor.sp | the sign-off's bor bench on transistors: a slow fall of VOUT, a 1 us step to the trip point less 50 mV, a dip of t_dg/2 | v_bor (bor_offset_mv), t_dg (bor_tdg_us), t_bor (bor_lag_us less the step's crossing of the trip point and the tap's delay, over ln 2), i_bor (bor_iq_na), the detector's part of i_pd (bor_pd_na) |

## 4. Fitted parameters

The parameters below were fitted by `signoff sim signoff/retreg.toml model --corner C` (run folders
build/helper_model/final_tt, final_ss and final_ff), with the drawn reference, bias, amplifier and
detector extracted and the soft-start and pass as schematics.

| parameter | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| vref0 | V | 0.4475 | 0.4371 | 0.4546 |
| k_line | V/V | 0.01986 | 0.02114 | 0.01948 |
| r_ref | ohm | 42.5 M | 695 M | 2.02 M |
| c_ref | F | 375 f | 465 f | 347 f |
| c_dd | F | 100 f | 91.4 f | 95.7 f |
| r_filt | ohm | 5.11 M | 5.88 M | 4.35 M |
| c_hold | F | 20.2 p | 22.5 p | 17.9 p |
| c_dh | F | 16.3 f | 19.9 f | 15.3 f |
| v_buf | V | 151 u | 565 u | -269 u |
| i_buf | A | 234 n | 182 n | 323 n |
| g_buf | S | 2.09 u | 1.64 u | 2.51 u |
| i_ramp (c_ramp = 4 pF) | A | 20.7 n | 14.5 n | 31.3 n |
| v_cmp | V | 5.57 m | 4.85 m | 5.39 m |
| q_ho | C | -30.9 f | -26.6 f | -35.1 f |
| q_en | C | 37.4 f | 32.6 f | 42.2 f |
| q_dis | C | -4.84 f | -4.33 f | -5.59 f |
| gm | S | 9.30 u | 7.32 u | 12.2 u |
| r_out | ohm | 2.07 G | 2.21 G | 1.70 G |
| i_max | A | 258 n | 223 n | 314 n |
| v_os | V | -34.5 u | -24.3 u | -45.4 u |
| c_c | F | 12.4 p | 13.8 p | 11.0 p |
| g_pd | S | 445 u | 403 u | 447 u |
| k_pass | A | 62.2 u | 61.9 u | 63.6 u |
| v_t | V | 0.1235 | 0.1826 | 0.0520 |
| n | | 1.163 | 1.221 | 1.119 |
| lambda | 1/V | 0.597 | 0.692 | 0.649 |
| sigma | V/V | 0.0207 | 0.0239 | 0.0166 |
| r_bld | ohm | 400 k | 460 k | 340 k |
| r_div | ohm | 5.00 M | 5.75 M | 4.25 M |
| beta | | 0.44743 | 0.44743 | 0.44743 |
| c_fb | F | 98.7 f | 111 f | 86.2 f |
| k_bo | | 0.46498 | 0.46498 | 0.46498 |
| v_bor | V | -1.00 m | -1.32 m | -0.545 m |
| t_bor | s | 2.77 u | 3.36 u | 2.15 u |
| t_dg | s | 2.01 u | 2.73 u | 1.44 u |
| i_bor | A | 101 n | 78.3 n | 136 n |
| q_bor_en | C | 22.8 f | 20.4 f | 26.2 f |
| q_bor_low | C | -13.1 f | -12.8 f | -14.3 f |
| q_bor_cross | C | 12.0 f | 11.6 f | 12.9 f |
| c_bor | F | 163 f | 175 f | 153 f |
| r_bor | ohm | 324 M | 385 M | 262 M |
| i_q | A | 2.06 u | 1.61 u | 2.79 u |
| i_ss | A | 258 n | 182 n | 395 n |
| i_pd | A | 1.53 n | 0.36 n | 58.9 n |

Each fit's residual, from the same runs, is given in the next table.

| residual | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| reference line, rms (V) | 28.2 u | 24.3 u | 17.0 u |
| reference output, rms over span | 0.0063 | 0.0061 | 0.0052 |
| amplifier transfer, rms over i_max | 0.036 | 0.044 | 0.032 |
| amplifier output sweep, rms over span | 0.0074 | 0.0087 | 0.0089 |
| follower, rms of ln I | 0.0146 | 0.0209 | 0.0065 |
| hold buffer, rms over the hold's swing | 0.0010 | 0.0017 | 0.0007 |
| detector's block cycle, net charge (C) | 0.87 f | 0.38 f | 1.03 f |
| detector's admittance into BO against the hold's | 0.0050 | 0.0045 | 0.0058 |

## 5. Agreement with the transistors

The model bench runs the vout bench's circuit (benches/vout.sp, retreg_core with the enables in
the sequencer's order) on transistors and on the model at 0 and 500 uA, and prints vout_err_mv,
the worse of the two loads, beside HANDOFF and VG of both. The sign-off's row model_vout holds it
to 4 mV at each corner. The vout bench prints VOUT to five digits, so vout_err_mv is known to about
0.1 mV. All figures of this section come from the runs of section 4.

| corner | VOUT model, 0 / 500 uA (V) | VOUT transistors, 0 / 500 uA (V) | VG model / transistors at 500 uA (V) | vout_err_mv |
|---|---|---|---|---|
| tt_1v80_27c | 0.99746 / 0.99743 | 0.99828 / 0.99822 | 1.2388 / 1.2393 | 0.82 |
| ss_1v62_0c | 0.97121 / 0.97118 | 0.96949 / 0.96949 | 1.2686 / 1.2627 | 1.72 |
| ff_1v98_70c | 1.02303 / 1.02301 | 1.02331 / 1.02327 | 1.1976 / 1.2009 | 0.28 |

The wake waveform (VOUT after the same enables) is compared on the transistors' time points from
the later of the two handoffs to 400 us. The model's VOUT trails the transistors' through the ramp
(by 8.9 mV at 120 us at tt_1v80_27c, 0 uA), and the largest difference falls within 3 us of
handoff. From 20 us after handoff the two agree within the figures of the last column, which
the sign-off's row model_wake_settled holds to 4 mV.

| corner | handoff model / transistors at 500 uA (us) | largest after handoff, 0 / 500 uA (mV) | from 20 us after handoff, 0 / 500 uA (mV) |
|---|---|---|---|
| tt_1v80_27c | 123.2 / 123.7 | -11.5 / -11.2 | -1.50 / -1.34 |
| ss_1v62_0c | 156.6 / 157.0 | -6.6 / -7.4 | 2.60 / 2.81 |
| ff_1v98_70c | 94.9 / 95.3 | -13.9 / -14.9 | -2.84 / -2.80 |

PSRR is taken at 500 uA from 10 Hz to 10 MHz (20 points a decade) on the model, and compared with
the transistors' psrr bench (benches/psrr.sp) at the two figures that it prints and over the whole
curve. The table below gives the comparison.

| corner | psrr_10k_db model / transistors | psrr_min_db model / transistors | largest difference at the bench's points (dB) | largest over the curve (dB, at) |
|---|---|---|---|---|
| tt_1v80_27c | 45.51 / 46.60 | 25.79 / 25.03 | -1.08 | -4.47 at 158 kHz |
| ss_1v62_0c | 40.81 / 39.65 | 24.70 / 24.75 | 1.16 | -4.20 at 141 kHz |
| ff_1v98_70c | 41.69 / 42.61 | 26.18 / 25.00 | 1.18 | -9.07 at 14.1 kHz |

At ff_1v98_70c the supply's paths into VOUT cancel near 14 kHz. The transistors' notch falls on
the 14.1 kHz point of the bench's grid (63.1 dB there), and the model's between that point and the
next (61.3 dB at 15.8 kHz), so the largest difference is the notch's position. Below 11 kHz and
above 20 kHz the two curves agree within 2.6 dB. Near 150 kHz the transistors reject about 4 dB
more than the model, which has no second pole in the loop.

The per-cycle VREF step of a PD cycle comes from the model run on the stimulus of
benches/pdcycle.sp (three 300 us cycles at 500 uA) and is compared with what that bench prints
on transistors (vref_drift_uv). The comparison is given below.

| corner | VREF step per cycle, model / transistors (uV) | VOUT step per cycle, model / transistors (uV) |
|---|---|---|
| tt_1v80_27c | -27.95 / -41.0 | -69.8 / -103.2 |
| ss_1v62_0c | -48.0 / -87.15 | -108.3 / -198.7 |
| ff_1v98_70c | -0.25 / 0.25 | -1.5 / 2.0 |

The hold is set to VREF plus the buffer's offset in every RAMP, so a cycle carries over only what
VREF itself keeps. At ff_1v98_70c VREF settles within a microsecond (r_ref c_ref is 0.7 us) and the
step is below what the pdcycle bench resolves: it prints VREF's averages to seven digits, 0.1 uV,
and both steps are 0.25 uV. The ratio of the two is then not a property of the model, and
model_vref_step is missed there (-1.0). A figure for this case needs a change of the pdcycle bench
or of the row, which the model does not own.

### 5.1 Gated figures

The bench prints six figures that the sign-off judges, each after a state line that shows the model
in the state measured: vout_err_mv (the specification's model_vout row) and five rows of the
project's own. The
five are the largest PSRR difference over the transistors' curve from 10 Hz to 10 MHz
(psrr_curve_err_db), the model's VREF step per PD cycle over the transistors' (vref_step_ratio),
VG at 500 uA (vg_err_mv), the largest settled wake difference of the two loads
(wake_settled_err_mv) and the detector's trip point (vbo_err_mv, section 5.2). Their limits and
the figures of the runs of section 4 are given in the table below.

| row | figure | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|
| model_vout | model.vout_err_mv | at most 4 mV | 0.82 | 1.72 | 0.28 |
| model_psrr_curve | model.psrr_curve_err_db | at most 10 dB | 4.47 | 4.20 | 9.07 |
| model_vref_step | model.vref_step_ratio | 0.45 to 2.2 | 0.682 | 0.551 | -1.0 (missed, section 5) |
| model_vg | model.vg_err_mv | at most 10 mV | 0.52 | 5.92 | 3.30 |
| model_wake_settled | model.wake_settled_err_mv | at most 4 mV | 1.50 | 2.81 | 2.84 |
| model_vbo | model.vbo_err_mv | at most 4 mV | 0.263 | 0.788 | 0.105 |

The limits were set before the detector and the hold precharge. In that check, with the
reference, bias and amplifier as schematics, each held for the model of the time and failed for a
card that met model_vout at tt_1v80_27c with k_line and c_dd at 0, q_en and q_dis at 0, half the
fitted gm and four times the fitted k_pass (psrr_curve_err_db 57 to 62 dB, vg_err_mv 71 to 103 mV,
vref_step_ratio 2.365 at tt_1v80_27c and -0.280 at ff_1v98_70c, wake_settled_err_mv 8.6 to 8.8 mV
at ss_1v62_0c and ff_1v98_70c). The planted fault model_k_line_zero (k_line typed as 0 in the card)
gave psrr_curve_err_db = 48.48 dB at ff_1v98_70c with the present model, on a scratch copy of the
design whose ss.sp still ran the buffer's copy on the first copy's supply (which moves only i_ss and
i_pd); the row model_psrr_curve was missed, as were the other gated rows at that corner.

### 5.2 Brown-out detector

The detector's threshold, delays and current come from the transistors' bor bench at the corner,
and its load on the hold from the block run model/benches/bor.sp (section 3). The model is then run
on the bor bench's three waveforms of VOUT, forced through 1 kohm in ON with the follower off and
ARM high from 10 us: a slow fall at 0.1 mV/us, a 1 us step to the bench's trip point less 50 mV,
and a dip there for half of t_dg. The figure vbo_err_mv is the model's VOUT where its comparator
output crosses one half on the slow fall, against bor_trip_v. It is printed after a state line that
shows ARM high and the comparator and BOR low before the fall. The model's delay, t_dg and short-dip
flag are printed beside the bench's, and are not judged. The table below gives them.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| V_BO, model / bor bench (V) | 0.95982 / 0.96008 | 0.92855 / 0.92776 | 0.98365 / 0.98354 |
| vbo_err_mv | 0.263 | 0.788 | 0.105 |
| step to BOR, model / bor bench (us) | 4.528 / 4.496 | 5.657 / 5.656 | 3.494 / 3.470 |
| brown to set, model / bor bench (us) | 2.061 / 2.010 | 2.796 / 2.728 | 1.477 / 1.441 |
| BOR after a dip of t_dg/2, model / bor bench | 0 / 0 | 0 / 0 | 0 / 0 |

With k_bo typed as 18/38, the tap of the plan that design review R19 corrects, the model's V_BO on
the same slow fall was 0.94341 V at tt_1v80_27c in an earlier run, and vbo_err_mv read 17.9 mV.

## 6. Terms beyond the architecture's equations

The reference's node carries c_dd from VDD and reaches the hold through r_filt. Without them the
model's PSRR had a notch 37 dB deep near 500 Hz at ss_1v62_0c, where the reference's line term and
the follower's path cancel, and psrr_10k_db at ff_1v98_70c read 11.5 dB low.

The follower's exponent carries sigma, a DIBL of about 20 mV/V. The native device's current rises
by 0.99 /V of supply in weak inversion and by 0.65 /V at 500 uA, which lambda alone cannot follow.

The divider's tap lags VOUT through the resistors' own capacitance, which c_fb on FB gives back.
Without it the largest wake difference after handoff was 5.6 mV at ff_1v98_70c, 500 uA, where it
is now 4.5 mV.

The soft-start's enable moves charge onto the hold when it turns on, and its disable in ON takes
some off, so q_en and q_dis are carried. Most of q_en is the hold buffer's pair, which turns on in
BIAS and takes charge from VREF (33 to 42 fC, 1.5 to 2.4 mV on the joined hold), and gives it back
as it turns off at handoff, where it is most of q_ho. In the circuit the charge comes from VREF and
in the model it is put on the hold. The filter is closed at both edges, so the two differ only
within r_filt c_ref (about 2 us). i_ss is the soft-start's supply current while EN_SS is high, and
the buffer's tail current is taken as i_buf.

VREF carries its own capacitance c_ref, which sets how fast it settles in RAMP, unloaded by the
hold, and so how much of a cycle's charge the next cycle inherits. It is read at 10 Hz on the
reference with the soft-start held in RAMP, less c_dd, which the forced VREF sees as well and the
model puts between VDD and VREF. The reference's admittance is not a single pole: its capacitance
falls with frequency (0.56 pF at 10 Hz and 0.36 pF at 1 kHz at ss_1v62_0c). In the transistors'
first PD cycle of a run with the filter switch at VREF's end, VREF relaxed in RAMP with about 24 us
at tt_1v80_27c, where r_ref (c_ref + c_dd) is now 20 us.

The supply reaches the hold directly, through the comparator's and the amplifier's input pairs and
the buffer's output switch (15 to 20 fF in SETTLE), which c_dh gives back. c_dd is then read at
VREF with the hold following it, so that none of the hold's coupling is counted at VREF as well.

The hold buffer is a pair with a tail current, so its output is i_buf tanh(g_buf x / i_buf) for a
distance x from its target. The hold's waveform from 0 V in the block run follows this within
0.2% of its swing. v_buf is the buffer's offset, which stays on the hold after handoff.

The handoff charge q_ho is measured with INN following VSET through the loop's time constant
Cc / (beta Gm). With INN tied to VSET the input pair's gate is bootstrapped and the handoff moved
17 uV onto the hold at ss_1v62_0c, where the regulator moves 114 uV.

The detector's input pair sits on the hold with its bulk on the common source, so its enable and
its decision move charge onto VREFH and VDD reaches VREFH through the tail and the common source.
At tt_1v80_27c its enable with VOUT low moves 22 fC onto the hold (1.1 mV), and its disable in
regulation takes 17 fC off; VDD sees 110 fF in series with 471 Mohm into VREFH, and the same into
BO. With the detector in the transistors' core and none of these terms in the model, VOUT after a
wake read 1.76 mV above the model's, the PD cycle's VREF step was -132 uV against the model's
17 uV, and the PSRR at 1 kHz was 7.6 dB below the model's (psrr_curve_err_db 19.4 dB at 7.9 kHz,
tt_1v80_27c). Charges at the enable, at the disable and at the decision's fall with EN high, but
none as VOUT falls after PD, left the ratio of VREF steps at 0.446. The charge is therefore a function of EN and of the
comparator's decision, fitted from four steps of the block run, so every closed PD cycle returns it,
as the block run's own cycle does within 0.3 fC. The coupling into BO is put into FB as its share
through the divider. Taken at VREFH alone the coupling left psrr_curve_err_db at 16.9 dB
(7.9 kHz, tt_1v80_27c).

## 7. Running the model

`make model` runs the model bench at each corner of CORNER (default the three):
`signoff sim signoff/retreg.toml model --corner C` through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
and prints the bench's whole output. The bench's command builds the OSDI and the Python
environment if they are missing, then runs scripts/model_bench.py. It exits non-zero when a
simulation, a fit or a state check fails. `make model-test` runs the fit code's tests.

One corner took 331 to 405 s of CPU in the runs of section 4 (368 s at tt_1v80_27c, 331 s at
ss_1v62_0c and 404 s at ff_1v98_70c, printed by the bench as cpu_s), with up to three such runs
side by side on a shared machine. Most of it is in the transistors' bor bench (103 to 120 s), their
pdcycle run (95 to 108 s), the block runs of the pass (29 to 46 s), the reference (17 to 48 s) and
the soft-start (23 to 42 s), and two vout runs (31 to 35 s together).

## 8. Design failures

The first block runs of the hold precharge, with the filter switch at VREF's end, found an
operating point with VREFS at 11.8 V and the hold at -0.93 V at ff_1v98_70c. The res_xhigh_po chain
hanging from a switch let the solver settle on a state with no physical meaning. The block decks
now give the holds and the filter's ends their values by .ic and .nodeset.

With c_ref taken as the forced VREF's whole capacitance, c_dd was counted twice and the model's
VREF settled too slowly in RAMP: vref_step_ratio read 1.81 at ss_1v62_0c (model 239.6 uV,
transistors 132.5 uV). Less c_dd it read 1.04 in the same circuit.

With c_ref read at the reference's own pole (1/(2 pi r_ref C)), vref_step_ratio read 0.347 at
tt_1v80_27c (model -10.3 uV, transistors -29.7 uV), because the capacitance falls with frequency
and the transistors' VREF relaxes more slowly than the pole suggests. The model's PD cycles with
c_ref from 0.26 to 1.2 pF gave -10 to -176 uV there. The value at 10 Hz is taken.

With c_dd read with the hold free, the hold's own coupling reached the forced VREF through the
filter and was counted at VREF, and the comparator's and amplifier's coupling into the hold in
SETTLE was not carried. The model's PSRR notch at ff_1v98_70c then fell at 15.8 kHz against the
transistors' 14.1 kHz, and psrr_curve_err_db read 11.9 dB. Read apart as c_dd and c_dh, it reads
9.07 dB.

The hold was first held for c_dd by the same source as the forced VREF, so the DC sweep of r_ref
drove current through the filter, and r_ref read 4.6 Mohm at tt_1v80_27c, the filter in parallel
with the reference. The hold now follows the forced VREF through an ideal source to ground.
