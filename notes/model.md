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
running on a default (tests/test_model_osdi.py leaves out five in turn).

The model is continuous in time. Logic inputs are smoothed with tanh over 25 mV either side of
VDD/2, and every state is a capacitor node. Its internal nodes are listed in the table below.

| node | meaning |
|---|---|
| vsource | the reference's output (the VREF net of retreg_core) |
| vref | the hold capacitor behind the soft-start's filter, the mux's VREF input |
| ramp | the ramp capacitor |
| latch | the HANDOFF latch, 0 to 1 |
| vg | the follower's gate, with Cc |
| rate, enable | time derivatives of the latch and of the comparator's enable, for the charges put on vref |
| brown | the brown-out comparator's output, 0 to 1, high while VOUT is below V_BO |
| deglitch | the deglitch delay, 0 to 2, reaching 1 after t_dg of brown |
| flag | the brown-out flag latch, 0 to 1 |
| coupling | the voltage across c_bor, the detector's path from VDD into the hold |

## 2. Equations

The equations follow the architecture's Model section. Rows marked "added" are terms that the
block runs showed to be needed, each explained in section 6.

| part | equation | parameters |
|---|---|---|
| reference | (vsource - vref0 - k_line (VDD - 1.8)) / r_ref into vsource, c_dd from VDD (added), r_filt from vsource to vref (added), c_hold on vref | vref0, k_line, r_ref, c_dd, r_filt, c_hold |
| ramp | c_ramp dV(ramp)/dt = en_ss (1 - rst) i_ramp tanh((VDD - ramp)/0.1 V) - rst g_rst ramp | i_ramp, c_ramp |
| latch | set by tanh((ramp - vref - v_cmp)/v_s) while EN_SS is high, cleared by CLR (dominant), held by a bistable term; HANDOFF = latch VDD | v_cmp |
| charges on vref | q_ho as the latch sets (not returned when CLR clears it); q_en as the comparator is enabled, q_dis as it is disabled with the latch set (added) | q_ho, q_en, q_dis |
| amplifier | en_amp i_max tanh(Gm (vset - V(INN) - v_os)/i_max) - vg/r_out - hdr g_pd vg into c_c, vset = (1 - latch) ramp + latch vref | gm, r_out, i_max, v_os, c_c, g_pd |
| follower | (1 - hdr) k_pass ln^2(1 + exp((vg - VOUT - v_t + sigma (VDD - VOUT))/(2 n VT))) (1 + lambda (VDD - VOUT)) | k_pass, v_t, n, lambda, sigma (added) |
| bleeder, divider | en_bld VOUT/r_bld, and VOUT to FB to VSS over (1 - beta) r_div and beta r_div, c_fb on FB (added) | r_bld, r_div, beta, c_fb |
| brown-out comparator | brown follows en_amp d with the time constant t_bor, d = 0.5 (1 + tanh((vref + v_bor - BO)/v_s)), BO = FB k_bo / beta | k_bo, v_bor, t_bor |
| deglitch | dD/dt = b (2 - D) ln 2 / t_dg - (1 - b) D / t_latch, b = brown as logic, so D reaches 1 exactly t_dg after brown rises | t_dg |
| flag latch | set by D above 1 while ARM is high, cleared by ARM low (dominant), held by a bistable term; BOR = flag VDD | |
| detector on the hold (added) | charge q_bor_en en_amp + q_bor_low d + q_bor_cross en_amp d on vref; en_amp times the current of r_bor in series with c_bor from VDD into vref, and (1 - k_bo)/(1 - beta) of it into FB | q_bor_en, q_bor_low, q_bor_cross, r_bor, c_bor |
| supply | I(VDD) = en_bias i_q + en_ss i_ss (added) + en_amp i_bor + i_pd + the follower's current | i_q, i_ss, i_bor, i_pd |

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
| ref.sp | reference, VREF loaded by the soft-start as in OFF, VOUT at 1 V; VDD stepped by +-0.1 V; a copy with VREF forced +-4 mV around the first; AC of VDD into the forced VREF | vref0, k_line (line fit), r_ref (slope of the forced current), c_dd (its imaginary part at 1 kHz) |
| ea.sp | bias and amplifier, INP at VREF, OUT held; operating points over INP - INN at OUT = 1.1 V and over OUT at equal inputs; a disabled copy | r_out and v_os (output sweep), gm (+-2 mV), i_max (the two limits at +-0.1 V), i_q |
| pass.sp | pass block with the reference's divider on VOUT = 1 V; VG swept at three supplies; header open with VG at 50 mV; bleeder on and off; divider alone | k_pass, v_t, n, lambda, sigma (log fit from 1 uA to 1 mA), g_pd, r_bld, r_div, beta and k_bo (FB and BO at VOUT = 1 V), c_c (AC at VG), c_fb (the tap's phase at 10 kHz), the pass's part of i_pd |
| ss.sp | bias, soft-start and amplifier (VSET into INP, INN following VSET through Cc/(beta Gm)), VREF fed through 1 Tohm, one PD cycle | i_ramp (ramp time to VREF), v_cmp (ramp at handoff less VREF), q_ho, q_en, q_dis (VREF steps times the hold), c_hold, r_filt (AC at the VREF pin), i_ss, the blocks' part of i_pd |
| bor.sp | bias and detector, VREFH and BO held by sources: EN rises with BO at 0 V, BO comes up to its level in regulation, EN falls, BO falls; an enabled copy with AC on VDD | q_bor_en, q_bor_low, q_bor_cross (charges into the VREFH source at each step), r_bor and c_bor (VDD's admittance into VREFH at 1 kHz) |
| benches/bor.sp | the sign-off's bor bench on transistors: a slow fall of VOUT, a 1 us step to the trip point less 50 mV, a dip of t_dg/2 | v_bor (bor_offset_mv), t_dg (bor_tdg_us), t_bor (bor_lag_us less the step's crossing of the trip point and the tap's delay, over ln 2), i_bor (bor_iq_na), the detector's part of i_pd (bor_pd_na) |

## 4. Fitted parameters

The parameters below were fitted by one `make model` (run folders build/model/CORNER/spec/model/CORNER),
before retreg_core held the brown-out detector. Section 5.2 gives the detector's parameters and the
figures of the core with it.

| parameter | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| vref0 | V | 0.4475 | 0.4376 | 0.4546 |
| k_line | V/V | 0.01914 | 0.02012 | 0.01947 |
| r_ref | ohm | 42.5 M | 656 M | 2.02 M |
| c_dd | F | 33.0 f | 17.6 f | 34.1 f |
| r_filt | ohm | 5.15 M | 5.92 M | 4.38 M |
| c_hold | F | 20.1 p | 22.5 p | 17.9 p |
| i_ramp (c_ramp = 4 pF) | A | 20.7 n | 14.5 n | 31.3 n |
| v_cmp | V | 5.83 m | 4.85 m | 6.09 m |
| q_ho | C | 2.53 f | 2.34 f | 2.73 f |
| q_en | C | 3.80 f | 3.42 f | 4.22 f |
| q_dis | C | -4.77 f | -4.20 f | -5.50 f |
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
| c_fb | F | 75.1 f | 86.6 f | 63.7 f |
| i_q | A | 2.06 u | 1.61 u | 2.79 u |
| i_ss | A | 258 n | 182 n | 331 n |
| i_pd | A | 1.07 n | 0.21 n | 38.7 n |

Each fit's residual, from the same run, is given in the next table.

| residual | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| reference line, rms (V) | 18.8 u | 22.2 u | 17.0 u |
| reference output, rms over span | 0.0063 | 0.0073 | 0.0053 |
| amplifier transfer, rms over i_max | 0.036 | 0.044 | 0.032 |
| amplifier output sweep, rms over span | 0.0074 | 0.0087 | 0.0089 |
| follower, rms of ln I | 0.0146 | 0.0209 | 0.0065 |

## 5. Agreement with the transistors

The model bench runs the vout bench's circuit (benches/vout.sp, retreg_core with the enables in
the sequencer's order) on transistors and on the model at 0 and 500 uA, and prints vout_err_mv,
the worse of the two loads, beside HANDOFF and VG of both. The sign-off's row model_vout holds it
to 4 mV at each corner. The vout bench prints VOUT to five digits, so vout_err_mv is known to about
0.1 mV. The figures below are from the `make model` run of section 4.

| corner | VOUT model, 0 / 500 uA (V) | VOUT transistors, 0 / 500 uA (V) | VG model / transistors at 500 uA (V) | vout_err_mv |
|---|---|---|---|---|
| tt_1v80_27c | 1.00018 / 1.00016 | 1.0003 / 1.00026 | 1.2416 / 1.2417 | 0.12 |
| ss_1v62_0c | 0.96991 / 0.96988 | 0.97003 / 0.97000 | 1.2672 / 1.2633 | 0.118 |
| ff_1v98_70c | 1.02344 / 1.02341 | 1.02351 / 1.02346 | 1.1980 / 1.2011 | 0.07 |

The wake waveform (VOUT after the same enables) is compared on the transistors' time points from
the later of the two handoffs to 400 us. The largest difference falls within 2 us of handoff, where
the model's VOUT still trails the transistors' from the ramp. From 20 us after handoff the largest
difference is the transistors' dip of about 2 mV for 1 us when RAMP_RST rises and EN_SS falls
(ON, 300 us), which the model does not carry; elsewhere the two agree within 0.2 mV (ff_1v98_70c,
500 uA). The following table gives both.

| corner | handoff model / transistors (us) | largest after handoff, 0 / 500 uA (mV) | from 20 us after handoff, 0 / 500 uA (mV) |
|---|---|---|---|
| tt_1v80_27c | 123.4 / 123.6 | -1.84 / -2.04 | 0.72 / 1.20 |
| ss_1v62_0c | 156.4 / 156.8 | -0.71 / -1.07 | 0.56 / 0.95 |
| ff_1v98_70c | 95.2 / 95.5 | -4.15 / -4.46 | 1.65 / 2.93 |

PSRR is taken at 500 uA from 10 Hz to 10 MHz (20 points a decade) on the model, and compared with
the transistors' psrr bench (benches/psrr.sp) at the two figures that it prints and over the whole
curve. The table below gives the comparison.

| corner | psrr_10k_db model / transistors | psrr_min_db model / transistors | largest difference at the bench's points (dB) | largest over the curve (dB, at) |
|---|---|---|---|---|
| tt_1v80_27c | 40.48 / 40.66 | 25.89 / 25.09 | 0.81 | -4.14 at 251 kHz |
| ss_1v62_0c | 36.29 / 36.21 | 24.77 / 24.72 | 0.08 | 7.17 at 398 Hz |
| ff_1v98_70c | 53.18 / 48.96 | 26.29 / 25.15 | 4.23 | -5.01 at 282 kHz |

Below 100 kHz the two curves agree within about 1 dB except near the notch where the reference's
line term cancels the follower's path (398 Hz at ss_1v62_0c, 10 kHz at ff_1v98_70c). Near 300 kHz
the transistors reject about 5 dB more than the model, which has no second pole in the loop.

The per-cycle VREF step of a PD cycle comes from the model run on the stimulus of
benches/pdcycle.sp (three 300 us cycles at 500 uA) and is compared with what that bench prints
on transistors (vref_drift_uv). The comparison is given below.

| corner | VREF step per cycle, model / transistors (uV) | VOUT step per cycle, model / transistors (uV) |
|---|---|---|
| tt_1v80_27c | 16.9 / 20.65 | 42.5 / 51.5 |
| ss_1v62_0c | 63.95 / 70.8 | 144.2 / 159.7 |
| ff_1v98_70c | -1.4 / -1.4 | -10.5 / -10.0 |

### 5.1 Gated figures

The bench prints five figures that the sign-off judges, each after a state line that shows the model
regulating: vout_err_mv (the specification's model_vout row) and four rows of the project's own. The
four are the largest PSRR difference over the transistors' curve from 10 Hz to 10 MHz
(psrr_curve_err_db), the model's VREF step per PD cycle over the transistors' (vref_step_ratio),
VG at 500 uA (vg_err_mv) and the largest settled wake difference of the two loads
(wake_settled_err_mv). Their limits are given in the table below.

| row | figure | limit |
|---|---|---|
| model_psrr_curve | model.psrr_curve_err_db | at most 10 dB |
| model_vref_step | model.vref_step_ratio | 0.45 to 2.2 |
| model_vg | model.vg_err_mv | at most 10 mV |
| model_wake_settled | model.wake_settled_err_mv | at most 4 mV |
| model_vbo | model.vbo_err_mv | at most 4 mV |

The runs below, and the limits' check, predate the detector; section 5.2 gives the figures with it.
Each limit holds for the present model at the three corners and fails for a card that met
model_vout at tt_1v80_27c with k_line and c_dd at 0, q_en and q_dis at 0, half the fitted gm and four
times the fitted k_pass. The figures below come from `signoff sim signoff/retreg.toml model
--corner C --schematic`, with the reference, bias and amplifier as schematics, once on the card as
committed and once on that card in a scratch copy.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| psrr_curve_err_db, present / broken | 3.25 / 61.41 | 8.00 / 57.49 | 4.51 / 62.38 |
| vref_step_ratio, present / broken | 0.508 / 2.365 | 0.763 / 1.273 | 1.160 / -0.280 |
| vg_err_mv, present / broken | 0.05 / 86.57 | 3.94 / 71.01 | 3.11 / 103.08 |
| wake_settled_err_mv, present / broken | 1.15 / 3.28 | 0.91 / 8.57 | 2.69 / 8.77 |
| vout_err_mv, present / broken | 0.10 / 0.02 | 0.12 / 7.93 | 0.05 / 7.71 |

On the schematic the transistors move VREF by 23.7 uV a cycle at tt_1v80_27c, against 20.65 uV
extracted, and the model by 12.05 uV, so the ratio at typical lies closer to its lower limit than
with the extracted core (0.82 in section 5). The planted fault model_k_line_zero (k_line typed as 0
in the card) gave psrr_curve_err_db = 48.8 dB at tt_1v80_27c in the same kind of run, and left the
other three rows met there.

### 5.2 Brown-out detector

The detector's threshold, delays and current come from the transistors' bor bench at the corner,
and its load on the hold from the block run model/benches/bor.sp (section 3). The model is then run
on the bor bench's three waveforms of VOUT, forced through 1 kohm in ON with the follower off and
ARM high from 10 us: a slow fall at 0.1 mV/us, a 1 us step to the bench's trip point less 50 mV,
and a dip there for half of t_dg. The figure vbo_err_mv is the model's VOUT where its comparator
output crosses one half on the slow fall, against bor_trip_v. It is printed after a state line that
shows ARM high and the comparator and BOR low before the fall. The model's delay, t_dg and short-dip
flag are printed beside the bench's, and are not judged.

The runs below are `signoff sim signoff/retreg.toml model --corner C` with retreg_bor and the kit
buffer in the bench's cells (the drawn reference, bias and amplifier extracted; ss, pass and the
detector as schematics). The fitted detector parameters are given first.

| parameter | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| k_bo | | 0.46498 | 0.46498 | 0.46498 |
| v_bor | V | -0.549 m | -0.453 m | -0.234 m |
| t_bor | s | 1.92 u | 2.05 u | 1.26 u |
| t_dg | s | 1.96 u | 2.49 u | 1.32 u |
| i_bor | A | 82.7 n | 64.2 n | 112 n |
| q_bor_en | C | 17.0 f | 15.3 f | 19.4 f |
| q_bor_low | C | -5.77 f | -5.24 f | -6.47 f |
| q_bor_cross | C | 4.80 f | 4.48 f | 5.68 f |
| c_bor | F | 110 f | 119 f | 102 f |
| r_bor | ohm | 471 M | 556 M | 383 M |
| net charge of the block run's cycle (residual) | C | -0.31 f | 0.04 f | 0.18 f |
| admittance into BO against the hold's (residual) | | 0.0029 | 0.0030 | 0.0027 |

The detector's figures, model against the bor bench, are given in the next table.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| V_BO, model / bor bench (V) | 0.96108 / 0.96134 | 0.93208 / 0.93097 | 0.98444 / 0.98484 |
| vbo_err_mv | 0.264 | 1.112 | 0.401 |
| step to BOR, model / bor bench (us) | 3.855 / 3.847 | 4.476 / 4.496 | 2.727 / 2.717 |
| brown to set, model / bor bench (us) | 1.986 / 1.956 | 2.521 / 2.488 | 1.332 / 1.315 |
| BOR after a dip of t_dg/2, model / bor bench | 0 / 0 | 0 / 0 | 0 / 0 |

The same runs gave the gated figures below, with the transistors' core holding the detector.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| vout_err_mv | 0.08 | 0.06 | 0.06 |
| psrr_curve_err_db | 4.33 at 178 kHz | 12.08 at 4.47 kHz | 8.02 at 12.6 kHz |
| vref_step_ratio (model / transistors, uV) | 1.093 (-144.6 / -132.3) | 0.965 (52.85 / 54.75) | 0.831 (-16.25 / -19.55) |
| vg_err_mv | 0.24 | 3.77 | 3.12 |
| wake_settled_err_mv | 1.43 | 1.16 | 3.35 |

psrr_curve_err_db misses its 10 dB at ss_1v62_0c. With the detector the transistors' PSRR peaks
where the supply's paths into VOUT cancel, 58.6 dB at 4.47 kHz and 58.4 dB at 5.01 kHz (without it,
49.9 dB near 1 kHz). The model's notch falls on the 4.47 kHz point of the bench's grid at 70.7 dB.
Elsewhere the two curves agree within 1.5 dB. Fitted at 5 kHz instead of 1 kHz, c_bor reads 113 fF and the figure 10.1 dB; the same figure
falls to 8.6 dB at 110 fF. No form of the detector's coupling was found that holds the notch's depth
within 10 dB at every corner.

With k_bo typed as 18/38, the tap of the plan that design review R19 corrects, the model's V_BO on
the same slow fall is 0.94341 V at tt_1v80_27c, and vbo_err_mv reads 17.9 mV.

## 6. Terms beyond the architecture's equations

The reference's node carries c_dd from VDD and reaches the hold through r_filt. Without them the
model's PSRR had a notch 37 dB deep near 500 Hz at ss_1v62_0c, where the reference's line term and
the follower's path cancel, and psrr_10k_db at ff_1v98_70c read 11.5 dB low.

The follower's exponent carries sigma, a DIBL of about 20 mV/V. The native device's current rises
by 0.99 /V of supply in weak inversion and by 0.65 /V at 500 uA, which lambda alone cannot follow.

The divider's tap lags VOUT through the resistors' own capacitance, which c_fb on FB gives back.
Without it the largest wake difference after handoff was 5.6 mV at ff_1v98_70c, 500 uA, where it
is now 4.5 mV.

The comparator's enable moves about 150 uV onto the hold when the soft-start turns on and takes
about 180 uV off when it turns off in ON (ss_1v62_0c), so q_en and q_dis are carried. i_ss is the
soft-start's supply current while EN_SS is high.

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

One corner takes 255 to 295 s of CPU with the detector in the core (294 s at tt_1v80_27c, 257 s
at ss_1v62_0c and 258 s at ff_1v98_70c, printed by the bench as cpu_s), most of it in the
transistors' bor bench (74 to 107 s), pdcycle run (68 to 77 s) and two vout runs (44 to 59 s
together). Before the detector a corner took 50 to 65 s.
