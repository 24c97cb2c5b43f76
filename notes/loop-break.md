# Loop bench break point

## 1. Failure

With the detector in retreg_core, the loop bench printed pm_deg = 437.77 deg at tt_1v80_27c, 500 uA,
and 423.51 deg with no load (scratch runs of `signoff sim signoff/retreg.toml loop`, extracted
core). The same bench before the detector printed 83.9 and 69.3 deg. The row phase_margin passed on
these figures in the CI run of 2026-12-24.

## 2. Cause

The bench opened the loop between FB and INN. The detector's pair couples BO (0.465 VOUT) into the
held reference VREFH through its gate capacitance, and VSET is VREFH in ON. In AC, VREFH over VOUT
is about -55 dB and flat above 300 Hz. With the amplifier's gain this second path from VOUT to VG is
a positive loop above unity at low frequency, and the FB break leaves it closed. The return ratio at
FB then has a pole pair in the right half-plane near 20 Hz, and its unwrapped phase gains 360 deg
there, so 180 deg plus the phase at the crossing read above 360 deg.

With both loops closed the second path is about 0.4% of the divider's 17/38, so the regulator
itself is hardly changed by it.

## 3. Fix

The loop bench opens the loop at VG, the amplifier's output, through which every loop of the
regulator passes. The bench holds retreg_core's blocks in a subcircuit of its own with VG split
into VGA and VGP, and tests/test_loop_core.py checks that its ports and elements are retreg_core's
with VG joined. FB and INN stay joined by a 0 V source.

| run (tt_1v80_27c) | break | pm_deg, no load | pm_deg, 500 uA | loop_dc_db, 500 uA |
|---|---|---|---|---|
| before the detector (CI) | FB and INN | 69.3 | 83.9 | |
| with the detector | FB and INN | 423.51 | 437.77 | 78.2 |
| with the detector | VG | 63.79 | 78.06 | 71.8 |

At ff_1v98_70c with no load the VG break gives 58.9 deg (scratch run). The return ratio at VG lacks
the inner loop's contribution to the low-frequency gain, hence the lower loop_dc_db.
