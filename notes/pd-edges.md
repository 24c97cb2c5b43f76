# PD edges at transistor level

## 1. Failure

A 3 us PD pulse in RAMP at ss_1v62_0c, 500 uA, on the whole circuit with the project's pin driver
and the clock-edge guides, went wrong within one 2.4 ns time step across PD's falling edge. EN_SS and
EN_BLD rose from reset with no clock edge, BIAS was skipped, HANDOFF set 1.7 us later and READY rose
35.5 us after PD with VOUT at 0.48 V. With breakpoints every 0.05 ns through PD's edges the same run
kept both flip-flops at 0 and entered BIAS 1.5 us after PD, as the RTL does. The flip is the
simulator's, as it was at the clock edges (notes/seq-sim-miscount.md).

## 2. Fix

Every bench that holds the sequencer places pd_edge_guide (benches/drive.spice) on each PD edge. It
gives breakpoints every 0.025 ns from 7 ns before the edge to 7 ns after it. The wake, iq, powerup,
loadstep and pdpulse benches also check the sequence before they print a figure: BIAS lasts 32
clocks after each PD release, and READY rises 33 to 35 clocks after HANDOFF.

## 3. PD pulses

The pdpulse bench pulses PD for 3 us in BIAS, in RAMP and in SETTLE, then lets the last wake run to
ON. Its figure ready_early is 1 if READY rose before the last release or with VOUT outside 2% of its
final value. The bench gives no figure unless each pulse came in its state and took the sequencer to
OFF. `make pdpulse` runs it at the three corners outside CI, through extra/retreg_pdpulse.toml,
which adds the row pd_pulses to the whole regulator's configuration. The row ran at ss_1v62_0c in CI
until the CI run of 2026-12-24, in which that one run took over 1586 s of CPU (notes/ci-time.md), and
CI's 180 minutes no longer held it beside the detector's runs.

The runs below are `make pdpulse CORNER="tt_1v80_27c ff_1v98_70c"` on 2026-12-24, with the reference,
the bias and the amplifier extracted and the other blocks from their schematics. The two runs took
28.3 minutes side by side and 55.0 minutes of CPU.

| corner | ready_early | BIAS after each release (us) | READY after HANDOFF (us) | final VOUT (V) |
|---|---|---|---|---|
| tt_1v80_27c | 0 | 32.0, 32.0, 32.0 | 33.3 | 1.0020 |
| ff_1v98_70c | 0 | 32.0, 32.0, 32.0 | 33.6 | 1.0238 |

At ss_1v62_0c the row pd_pulses of the CI run of 2026-12-24 gave ready_early 0, and a schematic run
gave the same in 23.6 minutes of CPU. `make pdpulse CORNER=ss_1v62_0c` through
extra/retreg_pdpulse.toml gave ready_early 0 on 2026-12-25, with the last wake 189 us and 1436 s of
CPU.
