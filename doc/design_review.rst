.. ------------------------------------------------------------------------------------------------
.. design_review.rst: design review cases and their coverage
.. ------------------------------------------------------------------------------------------------

Design review of retreg
=======================

1. Cases
--------

The table below holds every case raised against the design. These are the design review's findings
R1 to R21 and the cases that the project met itself (P1 to P17). Each row gives the failing case, its
severity, the fix or the reason for none, the bench, row or fault that covers it, and that cover's
latest figure with the run that made it. Severity is high where a binding row of the specification
would fail, medium where a budget or a condition of use would, and low for a gap in verification
alone.

Figures marked *CI* are from the ``.ci/run`` on a clean clone of 2026-12-25 (``signoff run`` on
every configuration, drawn core extracted); the one of 2026-12-26 gave the same figures in the
datasheet's tables and the faults' report (``notes/ci-time.md``, section 7). Figures marked
*crossings* are from ``make crossings`` (schematic), recorded in ``notes/crossings.md``. Figures
marked *bor* are from ``signoff sim signoff/retreg.toml bor --schematic`` at the three corners, and
*bor MC* from its 30 fixed seeds at tt_1v80_27c (trip_only=1), both on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 18 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - R1
     - READY rose while VOUT was 6 to 14% low, at every corner at 500 uA. READY came two clocks
       after handoff while the amplifier still slewed VG through the ramp.
     - high
     - State SETTLE of N_SET = 32 clocks between RAMP and ON. The ramp takes about 86 us at tt. The
       wake bench prints wake_us only when VOUT stays within 2% of its final value from READY on.
     - Row wake, and fault ready_at_handoff on the row seq_selfcheck (the sequencer's
       self-checking bench with the model).
     - wake_us 154.5, 188.5 and 126.5 us at tt, ss and ff, the same at 0 and 500 uA (CI). Under the
       fault the self-checking bench counts 247 failed checks (CI).
   * - R2
     - The reference's current grows 8 to 45 times from tt to ff 70 C, so a budget set at tt broke
       pd_current at ff_1v98_70c.
     - high
     - Reference current set at its worst corner, 16.3 nA at ff_1v98_70c. VREF hold of 20 pF, always
       on. First power-up waits for VREF (R7).
     - The vout and pd benches, which print iref_na beside their figures, and the crossings.
     - iref_na 0.68 nA at tt, 0.047 nA at ss and 16.3 nA at ff (vout bench). 40.7 nA at sf_1v62_70c
       (crossings), over the 30 nA budget, with pd_current still met there.
   * - R3
     - PSRR at 10 kHz could miss 30 dB at ss_1v62_0c, 500 uA. The follower alone gives 19 to 25 dB,
       and the loop adds too little at a low UGF.
     - high
     - Native follower at L = 0.9 um, UGF at least 30 kHz at ss, and a bleeder of 2.5 uA for the
       no-load output pole. PSRR is the follower's rejection times the loop's.
     - Row psrr_10k (psrr prints follower_db) and the loop bench, which prints loop_10k_db.
     - psrr_10k_db 46.6, 39.7 and 42.6 dB at tt, ss and ff (CI).
   * - R4
     - The sequencer's leakage and a free-running clock could fill the power-down budget at
       ff_1v98_70c.
     - high
     - CLK gated at the pin by raw PD and again in ON, with ten flip-flops.
     - Row pd_current. The pd bench prints iseq_na and iref_na.
     - ipd_na 12.7, 4.1 and 60.9 nA at tt, ss and ff, each at 70 C (CI).
   * - R5
     - The loop could not be opened, because FB lay inside retreg_core.
     - high
     - FB and INN are separate ports, joined by a 0 V source at the top level. Since the detector
       the loop bench opens the loop at VG instead (P13).
     - Row phase_margin (loop by double injection, prints FB, INN, VG, VOUT).
     - pm_deg 63.8, 67.4 and 58.9 deg with no load and 78.1, 80.1 and 75.4 deg at 500 uA, at tt, ss
       and ff, opened at VG (CI). Before the detector, opened at FB: 69.3, 72.1 and 65.3 deg with no
       load.
   * - R6
     - An ideal 500 uA sink on a dead rail drove VOUT negative in OFF and BIAS.
     - medium
     - rail_load, zero at 0 V and the full iload above 0.5 V, in every bench that passes through
       OFF.
     - The wake bench, which prints vout_pd_mv and gives no figure below -10 mV.
     - vout_pd_mv at most 0.20 mV, at ff_1v98_70c with no load (CI).
   * - R7
     - First power-up was undefined. Random flip-flop states could give READY on a dead rail, and
       VREF needs milliseconds at ss_1v62_0c.
     - high
     - Operating condition of PD high while VDD ramps and for T_POR = 30 ms after it, on every
       die (P15, P16). READY's highest value during the ramp is printed.
     - powerup bench (VDD from 0 in 10 us, PD released 1 ms after) and the project's rows
       powerup_ready and powerup_wake at 500 uA.
     - See P15.
   * - R8
     - A 0 to 500 uA step after READY moves VOUT by the follower's change of VGS before the loop can
       move VG.
     - medium
     - None in this design, because no row of the specification covers it. Three attempts (more
       bleeder current, half Cc, a wider follower) and the analysis in ``notes/loadstep.md`` show
       that 1 us steps need a slew-boosted amplifier. The datasheet asks for load ramps of at least
       50 us (P17).
     - loadstep bench, with the stretch rows loadstep_vout_min and loadstep_vout_max.
     - VOUT 0.778 to 1.207 V over the three corners (CI, extracted core), outside 0.90 to 1.10 V
       at every corner and printed as a missed stretch row. Best attempt 0.815 V at ss_1v62_0c.
   * - R9
     - The ramp ran on to VDD after handoff beside VREF, leaking into VSET and VREF at ff 70 C.
     - medium
     - HANDOFF latch cleared by CLR = HDR_B. EN_SS low and RAMP_RST high in ON.
     - vout bench (ON state), which prints vref. iq runs in ON with the comparator off.
     - vref 0.4468, 0.4338 and 0.4580 V at tt, ss and ff (CI, vout bench). The RAMP-state comparison
       of VREF at ff has not been run.
   * - R10
     - The wake row could not run at every corner inside CI's budget. The kit-cell sequencer
       miscounted, and time-step guides at every edge made each run 14 to 20 minutes of CPU.
     - high
     - Kit cells simulated as their extracted layouts, one time-step guide on rising clock edges,
       and 400 us runs.
     - Row wake at every corner, and ``notes/ci-time.md``.
     - The last CI run took 3324 s and 279.6 minutes of CPU, beside ``make typ``, over CI's 40
       minutes and 180 minutes (signoff/pending, ci_time). Wake runs took 476 to 697 s of wall time
       each in the run of notes/ci-time.md, section 6.
   * - R11
     - Two planted faults could not be caught. A model-moving slip is refitted by the model, and a
       slip in a drawn block's schematic is invisible to rows that simulate its layout.
     - low
     - Circuit faults go in blocks that stay schematic, and drawn blocks get layout faults.
     - Faults pulldown_on_enbld (row vout), bleeder_length (row phase_margin, a slip that moves the
       model's r_bld) and divider_via_missing (lvs of retreg_ref).
     - pulldown_on_enbld fails vout (0.029 V at ss), divider_via_missing fails lvs, and
       bleeder_length fails phase_margin (39.8 deg at ff with no load), all in CI. Under
       bleeder_length the refitted model moves r_bld from 400 kohm to 1.6 Mohm and model_vout stays
       met at 0.13 mV (scratch run, notes/faults.md).
   * - R12
     - The model left out the VG pull-down in OFF and the charge that each handoff puts on VREF.
     - medium
     - The model carries a VG pull-down conductance g_pd while HDR_B is high, and puts the charge
       q_ho on VREF when the handoff latch sets (with the soft-start's enable and disable charges).
     - The model bench at every corner compares its per-cycle VREF step with the pdcycle bench's.
     - VREF step per PD cycle, model against transistors: 16.9 and 20.7 uV at tt, 64.0 and 70.8 uV
       at ss, -1.4 and -1.4 uV at ff (model bench runs, notes/model.md).
   * - R13
     - Kit cells listed with parasitics "c" did nothing while retreg_seq was a listed cell.
     - medium
     - retreg_seq is included by spice/retreg.spice, and each kit cell it uses is a listed cell with
       parasitics "c".
     - A wake run folder's cells.spice.
     - All 19 kit cells (the sequencer's 18 and the pin driver's buf_2) extracted by Magic, with
       junction areas (wake bench at ff_1v98_70c).
   * - R14
     - The layout scripts could not call the kit's KLayout device cells.
     - high
     - Every device kind drawn from the kit's layers by layout/units.py. Each unit passed DRC and
       LVS before any array.
     - DRC and LVS of retreg_ref, retreg_bias and retreg_ea.
     - Zero DRC errors (KLayout deck and Magic) and an LVS match for each drawn cell (CI).
   * - P1
     - Repeated fast PD cycles walk VREF at ss_1v62_0c. Each handoff moves the same small charge
       onto VREF, which the reference heals over tens of milliseconds.
     - medium
     - Break-before-make mux with a half-size dummy on the VREF side, and a 20 pF hold.
     - The project's row pd_cycles (pdcycle bench).
     - drift40_mv 7.95 mV at ss_1v62_0c (CI).
   * - P2
     - PSRR at 10 kHz fell to 30.5 dB at the sf_1v62_70c crossing, 500 uA (29.9 dB with no load).
       The reference runs at 41 nA there, and VREF followed VDD at -35.7 dB at 10 kHz.
     - high
     - A res_xhigh_po filter of 4.4 to 5.9 Mohm between the reference and the VREF hold in
       retreg_ss.
     - crossings (psrr bench) and row psrr_10k at the three corners.
     - 45.2 dB at sf_1v62_70c, worst 38.1 dB at fs_1v62_0c (crossings).
   * - P3
     - Drawn in 10 um fingers, the reference's thick-oxide devices fell into another width bin of
       the model, and the extracted VREF was 9 mV low at tt.
     - medium
     - One finger a unit at the schematic's width.
     - The row vref of retreg_ref (extracted).
     - vref 0.4476, 0.4349 and 0.4581 V at tt, ss and ff (CI).
   * - P4
     - An ngspice error at the first Newton pass of an operating point (the res_xhigh_po bleeder's
       expression out of range) voids a run, although gmin stepping finds the right point.
     - low
     - Benches that start powered down set nodesets on the bleeder string, and the loop, psrr and
       loadreg benches go straight to gmin stepping. The powerup bench, whose operating point is at
       VDD = 0 V, met the same error in a res_xhigh_po unit of the extracted bias and starts its
       transient from every node at 0 V instead (uic), the circuit's true state there.
     - Every bench run of the sign-off.
     - No such error in the CI run, where every bench gave its figure at every corner.
   * - R15
     - The load-step target allowed VOUT down to 0.90 V and asked BOR to stay low, while V_BO is
       0.933 V at ss_1v62_0c and VOUT reaches it 125 ns into a 1 us step.
     - high
     - The detector has a deglitch time t_dg of 2 us: a dip longer than t_dg sets BOR, a shorter one
       never does. Holding VOUT above V_BO through the step is the fast load response's work, not
       built yet (signoff/pending, fast_load_response).
     - Rows bor_tdg, bor_delay and bor_short_dip; the loadstep bench's time below V_BO is not built.
     - bor_tdg_us 1.96, 2.59 and 1.39 us, bor_lag_us at most 2.18 us, bor_short_dip 0 at tt, ss and
       ff (bor).
   * - R16
     - A slew boost with a 20 mV threshold at INN could not act before VOUT reached V_BO.
     - high
     - Not built: part of the fast load response (threshold about 8 mV at INN, offset sigma at most
       1 mV).
     - signoff/pending, fast_load_response.
     - none yet
   * - R17
     - The 5 Mohm divider puts a pole at 0.63 to 1.0 MHz, so the loop cannot answer a droop that
       reaches V_BO in 125 ns.
     - high
     - Not built: capacitors across both legs of the divider, part of the fast load response.
     - signoff/pending, fast_load_response.
     - none yet
   * - R18
     - A replica of the follower had no headroom at 1.62 V and leaked with PD high.
     - high
     - Not built: the replica's drain on the header node dh, part of the fast load response.
     - signoff/pending, fast_load_response.
     - none yet
   * - R19
     - The model's threshold (18/38) differed from the divider's tap (53/114).
     - medium
     - The model takes k_bo = 53/114 and the comparator's offset and t_dg fitted from the bor bench
       at the corner.
     - The self-checking bench's BOR checks (row seq_selfcheck) and the model bench's V_BO figure.
     - model_vbo 1.27 mV at ss_1v62_0c (model bench, schematic). In the self-checking bench (tt)
       BOR stayed low through a 1 us dip, rose 3.38 us into a 4 us dip and fell 8.2 ns after READY
       fell (seqcheck run of 2026-12-24, errors 0).
   * - R20
     - The detector's current budget of IU/2 as a fixed 125 nA failed at ff_1v98_70c, and the planted
       tap fault passed bor_trip_v.
     - medium
     - The row bor_current is in units of IU, and the tap fault (two units below FB) is caught by
       bor_margin_pct.
     - Row bor_current and fault bo_tap_below_fb.
     - bor_current 0.401, 0.404 and 0.397 IU at tt, ss and ff (CI). Under bo_tap_below_fb the
       comparator is tripped in regulation and the bor bench prints no figure, so bor_margin_pct
       fails at every corner (CI).
   * - R21
     - The line step's share of the detector's window came from the low-frequency PSRR (12 mV), not
       the lowest (17 mV near 1.1 MHz at ss).
     - low
     - The window is budgeted with 17 mV, and the bor bench holds VOUT 17 mV low while VDD steps by
       0.3 V in 1 us, up and back.
     - Row bor_line at the three corners.
     - bor_line 0 at tt, ss and ff (bor) and at the eight crossings (crossings).
   * - P5
     - ``make typ`` on a fresh clone stopped after 11 s with make's error alone; the drawn cells' GDS
       did not exist.
     - medium
     - Every make target builds what it needs (typ, corners, mc, pex and model depend on gds), and
       typ prints the end of a failing run's log.
     - ``make typ`` and ``make test`` on a fresh clone with an empty HOME.
     - On a fresh clone with an empty HOME (2026-12-25), ``make typ`` exited 0 with VOUT 0.99826 V,
       wake 154.5 us and 4.90 uA, and ``.ci/run`` ran ``make test`` (notes/ci-time.md).
   * - P6
     - Every thick-oxide NMOS of the drawn core lacked HVNTM, and both DRC decks and LVS passed.
     - high
     - HVNTM drawn over every nfet_g5v0d10v5 and the native device; layout/hvntm_check.py fails
       ``make gds`` and ``make layout`` on any thick-oxide n-diffusion outside it. signoff/pending
       lists the sign-off's blind spot as a tool row.
     - hvntm_check on each drawn cell, and fault tip_implant_missing of retreg_ref.
     - Every thick-oxide n-diffusion under HVNTM in each drawn cell (CI).
   * - P7
     - LVS reduced the matched arrays and dropped the dummies, so a scrambled divider and a pair in
       AAABBB passed DRC and LVS.
     - medium
     - Each layout script checks the centroids of every matched pattern it draws, and the bias's XP1
       and XP2 have dummies; the reference and the detector's pair have closed guard rings.
     - Faults divider_scrambled (retreg_ref), bias_k_row_swapped (retreg_bias) and bor_pair_swapped
       (retreg_bor), each stopped by CentroidError.
     - Caught in CI.
   * - P8
     - Only model_vout gated the model: a card with k_line = 0, no enable kicks, half the amplifier's
       gm and four times the follower's K still met it.
     - medium
     - Rows model_psrr_curve, model_vref_step, model_vg and model_wake_settled, and a card that
       leaves out a parameter fails.
     - Those rows and fault model_k_line_zero.
     - model_psrr_curve 3.26 dB, model_vref_step 0.70, model_vg 3.73 mV and model_wake_settled
       1.01 mV at ss_1v62_0c (model bench, schematic); model_k_line_zero caught in CI.
   * - P9
     - Mutations of the measuring code (halved errors, a missing figure taken from the model, the
       best PSRR point for the worst, x read as 0) passed pytest.
     - low
     - The figure logic is split into small functions tested with known answers, model_fit's test
       curves are written independently, and the compiled model runs once against model_fit's
       equations.
     - tests/ (``make test``).
     - 264 tests passed (``build/venv/bin/python -m pytest -q tests``, 2026-12-24).
   * - P10
     - The self-checking bench never cut PD at the handoff's first sample or at the counter's 31st
       edge, and the flow's clock period was typed, not read.
     - low
     - PD cuts and 200 ns pulses in BIAS and SETTLE, OFF wanted within a few nanoseconds of PD;
       flow_figures.py reads the period from the SDC and fails above 1000 ns.
     - Row seq_selfcheck and tests/test_flow_figures.py.
     - seq_selfcheck 0 failed checks (CI).
   * - P11
     - A 3 us PD pulse in RAMP at ss_1v62_0c let EN_SS and EN_BLD leave reset within one 2.4 ns
       step with no clock edge, so READY rose with VOUT at 0.48 V. The flip was the simulator's.
     - high
     - Every bench that holds the sequencer guides PD's edges as it guides the clock's, and checks
       the sequence before it prints.
     - Row pd_pulses, run by ``make pdpulse`` at each corner outside CI, whose budget no longer held
       it (notes/pd-edges.md).
     - ready_early 0 at tt_1v80_27c and ff_1v98_70c (``make pdpulse``, 2026-12-24, extracted core,
       55.0 minutes of CPU) and at ss_1v62_0c (``make pdpulse``, 2026-12-25, 1436 s of CPU).
   * - P12
     - The detector's first cut was too slow for its delay row, set BOR in a 0.3 V line step through
       its pair's gate-to-bulk capacitance, and, with the pair's bulk on its source, kicked VREF by
       14 mV at ss_1v62_0c.
     - high
     - Tail IU/3, one mirror string a side, an nfet_01v8_lvt second stage, and the pair in a well of
       its own behind a 5 Mohm and 10 pF filter (notes/bor.md).
     - Rows bor_delay, bor_line and pd_cycles.
     - bor_line 0 at every corner and crossing; drift40_mv 4.9 mV at ss_1v62_0c (pdcycle bench,
       schematic).
   * - P13
     - With the detector in place the loop bench, opened between FB and INN, printed pm_deg 437.8
       deg at tt_1v80_27c, 500 uA, and phase_margin passed on it. The detector's pair couples BO
       into the held reference, a second loop that the FB break left closed.
     - high
     - The loop bench opens the loop at VG, through which every loop passes, in a copy of
       retreg_core's blocks that tests/test_loop_core.py compares with retreg_core
       (notes/loop-break.md).
     - Row phase_margin, and fault bleeder_length on it.
     - Worst pm_deg 58.9 deg at ff_1v98_70c with no load, and 39.8 deg there under bleeder_length
       (CI).
   * - P14
     - The powerup run at tt_1v80_27c stopped at the first clock edge after T_POR. One 1 us step
       while VDD ramped had taken the extracted bias's resistor string to kilovolts, and the runs at
       the other corners could not show whether they had met the same.
     - high
     - Breakpoints every 0.1 us while VDD ramps, and no figure unless VOUT stays between the rails
       through the whole run (notes/powerup.md).
     - Row powerup_ready.
     - VOUT between -0.7 mV and 1.027 V over each whole run at tt, ss and ff (CI).
   * - P15
     - PD released 1 ms after VDD gave READY with VOUT 6.6% (tt) and 29.9% (ss) low.
     - high
     - In RAMP a buffer copies VREF onto the hold.
     - powerup_ready
     - 0.63%, 15.4% (ss, pending), 0.30% (CI)
   * - P16
     - PD released 1 ms after VDD, typical transistors at 1.62 V, 0 C: READY with VOUT 8.05% off.
     - high
     - T_POR = 30 ms on every die.
     - powerup bench
     - 8.05%, 0.20%, 0.11% at 1, 20, 30 ms (runs of 2026-12-26)
   * - P17
     - A 40 us load ramp 60 us after READY passed before the hold's handoff step healed; on a
       settled rail it fails at ss_1v62_0c.
     - medium
     - Ramps of at least 50 us.
     - loadstep bench
     - 0.907 V at ss (runs of 2026-12-26)
