# Time of the CI run

## 1. Whole runs

Each run in the table below is `.ci/run` on a clean clone, made on 2026-12-24 on the 8-core machine.
The first two ran on the committed benches, the first of them before the wake bench's time-step
guide and the extracted kit cells.

| run | machine | wall | CPU | result |
|---|---|---|---|---|
| committed benches | otherwise idle | 1164 s (19.4 minutes) | | SIGNOFF OPEN, exit 0 |
| committed benches | shared with other simulations | 1675 s (28 minutes) | | SIGNOFF OPEN |
| core drawn, every row on it extracted | shared with three other simulation jobs | 2037 s | 153.7 minutes | SIGNOFF FAIL |
| the same after the powerup bench's fix | shared with three other simulation jobs | 2330 s (38.8 minutes) | 157.7 minutes (156.1 user, 1.6 system) | exit 0 |
| the model, the sequencer's views and flow, ready_at_handoff on the self-checking bench | other work on the machine not recorded | 1079 s (18.0 minutes) | 104.6 minutes (103.8 user, 0.8 system) | every configuration SIGNOFF PASS, exit 1 from make datasheet |
| the same with the datasheet generator mended | shared with four scratch load-step runs | 2047 s (34.1 minutes) | 141.1 minutes (140.1 user, 1.0 system) | every configuration SIGNOFF PASS, exit 0 |
| the same with the load-step attempts recorded and the documents updated | otherwise idle | 1292 s (21.5 minutes) | 118.6 minutes (117.7 user, 0.9 system) | every configuration SIGNOFF PASS, exit 0 |

In the second run the spec group took most of the time, about 12 minutes, in which six wake runs of
about 6 minutes of CPU each ran beside 30 mismatch samples of vout. The planted fault followed with
six more wake runs in about 9 minutes. A local `signoff run signoff/retreg.toml` before it took 701
s for the spec group and 528 s for the faults.

Moving the planted fault ready_at_handoff from the wake row to the sequencer's self-checking bench
took six wake runs out of the faults group, which fell from 513 s to 30 s. In the fifth run the
datasheet's generator stopped on the model bench's run folder, which holds command.log and not
run.log; the sign-off itself had passed. The sixth run's wall time grew against the fifth because four load-step and eight iq runs of
scratch copies shared the machine for most of it. The last run, on an otherwise idle machine, gave
the same figures as the sixth and is the one that the README's results come from.

The longest runs of the fifth run, by wall time (from each run folder's first and last file), are
listed in the table below. The spec group took 860 s and the faults 30 s.

| run | wall |
|---|---|
| powerup, three runs (500 uA) | 447 to 494 s each |
| iq, tt_1v80_27c | 408 s |
| wake, six runs | 279 to 317 s each |
| loadstep, tt_1v80_27c and ss_1v62_0c | 252 and 261 s |
| biasup, three runs | 215 to 225 s each |
| model, three runs | 49 to 57 s each |
| seqflow | 54 s |
| seqcheck | 25 s |

The third run failed because the powerup bench gave no figure at two corners, from an ngspice error
at its operating point (notes/powerup.md). In the last run retreg_ref, retreg_bias and retreg_ea
ended SIGNOFF PASS and retreg SIGNOFF OPEN. The retreg configuration took 1625 s in its spec group
and 513 s in its faults. Its longest runs, by wall time with the machine oversubscribed, are listed
in the table below.

| run | wall |
|---|---|
| iq, tt_1v80_27c | 1020 s |
| wake, six runs (each corner, 0 and 500 uA) | 830 to 881 s each |
| powerup, three runs (500 uA) | 605 to 629 s each |
| biasup, tt_1v80_27c | 521 s |
| biasup, ss_1v62_0c | 325 s |
| loadstep, tt_1v80_27c and ss_1v62_0c (500 uA) | 351 and 343 s |

## 2. Wake runs

Each wake run below is one
`signoff sim signoff/retreg.toml wake --corner C --at iload=I --samples 0` of the committed wake
bench, in a scratch copy of the repository. The bench runs for 400 us with one rising-edge time-step
guide, stops CLK after 260 clocks and drives CLK and PD through the SoC's buf_2. The analog blocks
are schematics and the sequencer's kit cells are extracted. CPU is the user plus system time of the
whole command (ngspice and the cells' extraction), with four such runs sharing the 8-core machine
with other work. The faulted runs carry tests/faults/ready_at_handoff.patch and `make seq`.

The ss_1v62_0c run with no load, the one that design review R10 names, took 384.8 s (6.4 min) of
CPU. Every wake run is given in the table below.

| bench | corner | load | CPU | wall | figure |
|---|---|---|---|---|---|
| wake | tt_1v80_27c | 0 | 413.9 s | 414.1 s | wake_us 154.50, overshoot_pct 0.065 |
| wake | tt_1v80_27c | 500 uA | 399.7 s | 399.8 s | wake_us 154.50, overshoot_pct 0.057 |
| wake | ss_1v62_0c | 0 | 384.8 s | 384.7 s | wake_us 187.50, overshoot_pct 0.044 |
| wake | ss_1v62_0c | 500 uA | 430.6 s | 430.9 s | wake_us 187.50, overshoot_pct 0.042 |
| wake | ff_1v98_70c | 0 | 413.8 s | 413.7 s | wake_us 126.50, overshoot_pct 0.112 |
| wake | ff_1v98_70c | 500 uA | 356.0 s | 356.1 s | wake_us 126.50, overshoot_pct 0.029 |
| wake, faulted | tt_1v80_27c | 0 | 356.0 s | 355.7 s | none, SETTLE 1.60 us (VOUT at READY within 1.29%) |
| wake, faulted | tt_1v80_27c | 500 uA | 401.3 s | 400.9 s | none, SETTLE 1.61 us (VOUT at READY within 1.61%) |
| wake, faulted | ss_1v62_0c | 0 | 423.8 s | 423.5 s | none, SETTLE 1.57 us (VOUT at READY within 1.90%) |
| wake, faulted | ss_1v62_0c | 500 uA | 376.8 s | 376.7 s | none, SETTLE 1.75 us (VOUT at READY 2.14% off) |
| wake, faulted | ff_1v98_70c | 0 | 367.1 s | 367.1 s | none, SETTLE 1.81 us (VOUT at READY within 0.58%) |
| wake, faulted | ff_1v98_70c | 500 uA | 361.3 s | 361.4 s | none, SETTLE 1.81 us (VOUT at READY within 1.08%) |

The twelve wake runs that CI holds, six for the row and six for the planted fault, take about 80
minutes of CPU together. The aim was 6 to 7 minutes a run, and 15 minutes are allowed.

## 3. Other runs of the sequenced benches

The runs of the loadstep and powerup benches are given in the table below.

| bench | corner | load | CPU | figure |
|---|---|---|---|---|
| loadstep | tt_1v80_27c | 500 uA | 436.1 s | vout_min_v 0.812, vout_max_v 1.175 |
| loadstep | ss_1v62_0c | 500 uA | 399.4 s | vout_min_v 0.782, vout_max_v 1.144 |
| loadstep | ff_1v98_70c | 500 uA | 386.8 s | vout_min_v 0.831, vout_max_v 1.203 |
| powerup | tt_1v80_27c | 500 uA | 505.0 s | t_por_us 3412, wake_us 154.5, ready_early 0 |
| powerup | ss_1v62_0c | 500 uA | 546.5 s | t_por_us 42635, wake_us 187.5, ready_early 0 |

## 4. Run with the brown-out detector

`.ci/run` ran on a clean clone of the design with the drawn detector (commit "Detector: mirror
strings of six units and eight pair units a side", 2026-12-24), with an empty HOME. For its first 25
minutes `make typ` ran beside it on a second fresh clone, and the crossings of the bor bench (one
process) for about 30 minutes. The four drawn blocks' configurations ended SIGNOFF PASS. In the
retreg configuration two runs gave no figure, both at tt_1v80_27c: pd at 70 C (a singular matrix on
two nodes of the extracted divider at the operating point, then a time step too small at the first
clock edge) and powerup (a time step too small at the first clock edge after T_POR). The pd bench
now goes straight to gmin stepping, which gave pd_current 10.44 nA in a single run of the same
configuration. The powerup run at tt_1v80_27c stays without a figure: a single run that integrates
with Gear printed none either. The planted fault bo_tap_below_fb was reported not caught ("no item of
spec:bor_margin_pct went from pass to fail"). The retreg configuration ended SIGNOFF FAIL and
`.ci/run` exited 2.

The longest runs, by CPU time of their ngspice process, are listed in the table below. Each wake run
took about three times the CPU of the runs in section 2, and the machine held 8 to 11 processes on
its 8 cores for most of the run.

| run | CPU |
|---|---|
| iq, tt_1v80_27c | about 1418 s |
| wake, six runs (each corner, 0 and 500 uA) | 1077 to 1223 s each |
| biasup, three runs | 462 to 494 s each |
| powerup, ss_1v62_0c and ff_1v98_70c (500 uA) | over 900 s each |
| pdpulse, ss_1v62_0c (500 uA) | over 1586 s |
| bor, 30 mismatch samples (trip only) | about 20 s each |

The run took 4613 s of wall time and 352.8 minutes of CPU (352.8 user and 2.0 system, from the
shell's `times`), over the 40 minutes and 180 minutes that CI allows (signoff/pending, ci_time).

## 5. Shorter runs

Each pair of runs below is one bench at one corner in two scratch copies of the design, one with the
change and one without, run through `signoff sim signoff/retreg.toml` with the reference, bias,
amplifier and detector extracted. CPU is the user time of the whole command, with three to seven
such runs sharing the 8-core machine. Each change kept the figures shown, except the bias start-up at ss_1v62_0c.

| change | bench | corner, load | CPU before | CPU after | figures before and after |
|---|---|---|---|---|---|
| step ceiling 1 us (default 0.2 us) | vout | tt_1v80_27c, 500 uA | 42 s | 21 s | vout 1.0029 V, iref_na 0.66204 and 0.66206 |
| step ceiling 0.1 us (default 5 ns, the print step) | biasup | tt_1v80_27c | over 383 s | 45 s | t_up_us 7.413 and 7.377 (the slowest case); at ss_1v62_0c 9.67 and 11.00, notes/biasup.md |
| run of 280 us, averaged over 240 to 280 us | iq | tt_1v80_27c, no load | 1135 s | 821 s | iq_uw 8.842 and 8.845 |
| clock stopped 2.75 us after READY, its source and guide silenced | wake | tt_1v80_27c, no load | 787 s | 585 s | wake_us 154.50, overshoot_pct 0.78053 |
| wake-phase breakpoints from a triangle, not a pulse with a 1 ns top | powerup | tt_1v80_27c, 500 uA | 812 s | 610 s | t_por_us 4242, wake_us 154.5, ready_early 0 |
| step ceiling 1 us, not taken | pdcycle | ss_1v62_0c, 500 uA | 46 s | 45 s | drift40_mv 3.93 and 3.79 |

The clock is stopped by the SoC clock model of benches/drive.spice, which closes its gate 2.75 us
after READY rises, in a low phase. Gating alone saved 15% (671 s), because the time-step guide's
breakpoints went on to the 250th clock. The wake, loadstep and powerup benches therefore stop the
transient once the gate has closed, set the clock's source and the guide to 0 V, and resume. A first
version that delayed READY by an ideal transmission line had used about 1200 s of CPU when it was
stopped unfinished, where an ungated run had taken 891 s.

With every change above, the wake bench at ss_1v62_0c, 500 uA, took 586 s (wake_us 188.5), the
loadstep bench there 751 s (vout_min_v 0.782, vout_max_v 1.151), and the powerup bench's 60 ms
before PD falls 51 s of its total at tt_1v80_27c.

The PD pulses (pdpulse bench, over 1586 s of CPU at ss_1v62_0c in the CI run of 2026-12-24) moved
out of CI to `make pdpulse` (notes/pd-edges.md).

## 6. Run with the shorter runs

`.ci/run` ran on a clean clone of the design with the changes of section 5 and the loop opened at VG
(commit "Loop opened at VG, where the detector's second loop passes too", 2026-12-25), with an empty
HOME, on an otherwise idle machine. Every configuration ended SIGNOFF PASS and `.ci/run` exited 0.
The run took 2535 s and 218.6 minutes of CPU (217.0 user and 1.5 system, from the shell's `times`),
still over CI's 40 minutes and 180 minutes. The four drawn blocks' configurations ran first, one
after another, for 11 minutes. In the retreg configuration the spec group took 1548 s and the faults
770 s, of which model_k_line_zero took 12.8 minutes, because the model bench's three corners ran one
after another.

The retreg configuration's runs, by the sum of each run folder's wall time (first file to last,
which is close to its CPU with at most eight runs on the eight cores), are listed in the table below.

| bench | runs | sum of wall times | each |
|---|---|---|---|
| wake | 6 | 57.4 minutes | 476 to 697 s |
| powerup | 3 | 36.6 minutes | 615 to 831 s |
| loadstep | 3 | 31.3 minutes | 494 to 756 s |
| bor | 36 | 21.2 minutes | 79 to 112 s at the corners, about 26 s a mismatch sample |
| iq | 1 | 12.6 minutes | 759 s |
| model | 3 | 10.7 minutes | 202 to 231 s |
| vout | 36 | 6.9 minutes | 8 to 14 s |
| pd | 3 | 5.0 minutes | |
| every other bench | | 8.8 minutes | |

The four benches that run the sequencer through a wake take 138 minutes, most of it in the clock
cycles before READY (about 80 time points a cycle). The retreg_ea configuration took 6.9 minutes of
it in three DC sweeps of 1001 points. Cuts not yet made are a coarser sweep in ea_gain (a scratch run with 2.5 uV steps gave 84.05 dB at
ss_1v62_0c against the CI run's 84.09 dB, in 51 s of CPU), a model bench
whose transistor runs are shared with the bor and pdcycle rows, and fewer time points at each clock
edge, which the sequencer's miscount at long steps (notes/seq-sim-miscount.md) makes a change to be
tested at every corner.

A second `.ci/run` on a clean clone beside the project, with the same benches and only documents
changed (2026-12-25, otherwise idle machine), ended the same way. Every configuration was SIGNOFF
PASS and it exited 0, in 2438 s and 215.5 minutes of CPU (213.9 user and 1.6 system). The retreg
spec group took 1583 s and its faults 621 s. The datasheet was regenerated from this run, with the
same figures.

## 7. Run with the load ramp parameter

`.ci/run` ran on a clean clone of the design with the loadstep bench's ramp time as a parameter (1
us by default, with the step times and windows as before) and documents changed, with an empty HOME,
on 2026-12-26 on another 8-core machine, otherwise idle. Every configuration ended as before (the
four drawn blocks SIGNOFF PASS, retreg SIGNOFF OPEN with only pending rows failing and every planted
fault caught), `.ci/run` exited 0, and every figure of the datasheet's tables was the same as in the
CI run of 2026-12-25 (3324 s, 279.6 minutes of CPU) from which the datasheet had been made. The run
took 4125 s and 366.5 minutes of CPU (364.3 user and 2.2 system, from GNU time). The retreg spec
group took 2506 s and its faults 1326 s.

Each bench's runs took 1.5 to 2.3 times as long as in section 6's table (sum of each run folder's
wall time, first file to last), the loadstep bench, the one that changed, within that span, so the
rise is this machine's and not the design's.

| bench | runs | sum of wall times | each |
|---|---|---|---|
| wake | 6 | 91.5 minutes | 725 to 1153 s |
| powerup | 3 | 56.4 minutes | 1032 to 1190 s |
| loadstep | 3 | 51.4 minutes | 800 to 1165 s |
| bor | 36 | 39.3 minutes | 130 to 186 s at the corners, 31 to 57 s a mismatch sample |
| model | 3 | 24.7 minutes | 442 to 579 s |
| iq | 1 | 22.2 minutes | 1329 s |
| vout | 36 | 11.0 minutes | 12 to 23 s |
| pd | 3 | 8.0 minutes | 155 to 166 s |
| every other bench | | 17.1 minutes | |
