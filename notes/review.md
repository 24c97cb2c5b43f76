# Review table: the design review's findings and what covers them

Each finding of the design review of the plan (R1 to R9), with the bench, row or fault that covers
it and that bench's latest figure. Figures are from the run named in each row; "schematic" means
every block as a transistor schematic (nothing is drawn yet).

| finding | covered by | latest figure (run) | covered yet |
|---|---|---|---|
| R1 READY before VOUT settles | state SETTLE (N_SET = 32) in rtl/retreg_seq.sv; wake bench prints wake_us only when VOUT stays within 2% of final from READY to the end; fault ready_at_handoff (fails = spec:wake) | wake_us 154.5 us at tt (0 and 500 uA); no figure at ss and ff, where the sequencer miscounts in ngspice (signoff run 2026-12-24, schematic) | yes at tt; ss and ff pending |
| R2 reference current over corners | vout and pd benches print iref_na beside their figures; VREF hold 20 pF | iref 0.68 nA tt, 0.047 nA ss, 16.3 nA ff (vout bench, signoff sim, schematic) | yes; the per-cycle charge budget is issue 4's case (see below) |
| R3 PSRR at 10 kHz | psrr bench prints psrr_10k_db beside follower_db; loop bench prints loop_10k_db | psrr_10k_db 40.6 / 36.2 / 37.0 dB at tt / ss / ff, worst load (psrr bench, signoff sim, schematic) | yes |
| R4 sequencer power-down current and clock | CLK gated by raw PD and in ON, ten flip-flops; pd bench prints iseq_na and iref_na beside ipd_na | ipd_na 10.4 / 3.8 / 40.8 nA at tt / ss / ff, 70 C; iseq_na 2.1 nA and iref_na 16.3 nA at ff (signoff run 2026-12-24 and signoff sim, schematic) | yes |
| R5 loop could not be opened | FB and INN are separate ports of retreg_core; loop bench opens them by double injection and prints FB, INN, VG, VOUT | pm_deg 70.6 / 73.1 / 66.9 deg at tt / ss / ff, no load (loop bench, signoff sim, schematic) | yes |
| R6 ideal sink on a dead rail | rail_load in benches/rail.spice (zero at 0 V, full above 0.5 V); wake prints vout_pd_mv and no figure below -10 mV | vout_pd_mv 0.01 mV at tt (signoff run 2026-12-24, schematic) | yes |
| R7 first power-up undefined | powerup bench | not built | no: pending row powerup_bench |
| R8 load-step droop | loadstep bench | not built | no: pending row loadstep_bench |
| R9 ramp running on beside VREF | HANDOFF latch in retreg_ss cleared by CLR = HDR_B; EN_SS low and RAMP_RST high in ON | vref in the vout bench (ON) | partly: the RAMP-state comparison of VREF at ff is not run yet |

Issue 4 (second review), case 1, repeated PD cycles: pdcycle bench and the project's row pd_cycles,
6.4 mV over 40 cycles at ss_1v62_0c, 500 uA (signoff run 2026-12-24, schematic); see
doc/design_review.rst.
