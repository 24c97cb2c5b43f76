# First power-up

## 1. Bench

The powerup bench ramps VDD from 0 V in 10 us with PD high and releases PD tpor = 1 ms after VDD
reaches its value, at 500 uA. The transient starts from every node at 0 V (uic), the true state
with VDD at 0 V, and the flip-flops start from ngspice's own power-up state. Before it the bench
solves the operating point with VDD at its value and PD high, the powered-down state from which an
ordinary wake starts, and reads VREF there.

VOUT's final value (vfinal) is the one the loop holds once the hold has reached the operating
point's VREF, that is VOUT at the end of the run scaled by VREF at the operating point over VREFH at
the end. The bench prints ready_err_pct, the largest distance of VOUT from vfinal while READY is
above half the supply, and first_wake_us, PD's fall to READY. The project's rows powerup_ready (at
most 2%) and powerup_wake (at most 250 us) hold them to the wake row's rule. READY's highest value
while VDD ramps, VREF and VREFH at PD's release and VREFH at READY are printed as state.

An ordinary wake ends within its own kicks on the hold of vfinal. Before the hold precharge the wake
bench's final VOUT (the mean over 380 to 400 us) was 1.00301, 0.97311 and 1.02388 V at tt_1v80_27c,
ss_1v62_0c and ff_1v98_70c, against the bench's vfinal of 1.0000, 0.9694 and 1.0237 V, 0.3% apart
at tt_1v80_27c.

## 2. Results

Each run below is `signoff sim signoff/retreg.toml powerup --corner C --at iload=5e-4` on the
extracted core (2026-12-25). The first three rows are the design before the hold precharge, the
others the design as built.

| design | corner | tpor | VREF at PD | VREFH at PD | VREFH at READY | VOUT at READY | vfinal | ready_err_pct | first_wake_us |
|---|---|---|---|---|---|---|---|---|---|
| before | tt_1v80_27c | 1 ms | 0.4156 V | 0.4103 V | 0.4186 V | 0.9352 V | 1.0000 V | 6.62 | 148.5 |
| before | ss_1v62_0c | 1 ms | 0.3029 V | 0.2964 V | 0.3045 V | 0.6801 V | 0.9694 V | 29.95 | 151.5 |
| before | ff_1v98_70c | 1 ms | 0.4581 V | 0.4580 V | 0.4591 V | 1.0260 V | 1.0237 V | 0.23 | 126.5 |
| as built | tt_1v80_27c | 1 ms | 0.4155 V | 0.4103 V | 0.4461 V | 0.9969 V | 1.0001 V | 0.48 | 154.5 |
| as built | ss_1v62_0c | 1 ms | 0.3031 V | 0.2966 V | 0.3674 V | 0.8210 V | 0.9684 V | 15.34 | 169.5 |
| as built | ff_1v98_70c | 1 ms | 0.4581 V | 0.4580 V | 0.4582 V | 1.0241 V | 1.0237 V | 0.16 | 126.5 |

The row powerup_ready is met at tt_1v80_27c and ff_1v98_70c and missed at ss_1v62_0c, where it
stands in signoff/pending with its figure. powerup_wake is met at every corner.

## 3. The first wake after power-up

### 3.1 Cause

The reference charges the 20 pF hold through the 5 Mohm filter, and its output resistance (n VT
over its current) is about 50 Mohm at tt_1v80_27c and 0.7 Gohm at ss_1v62_0c. With PD high from a
10 us VDD ramp, VREFH was 8% low 1 ms after VDD at tt_1v80_27c and 32% low at ss_1v62_0c, and it came
within 0.5% only after about 3.6 ms and 46 to 49 ms. The sequencer waits its fixed 32 clocks in BIAS,
the handoff comparator compares the ramp with the same low VREFH, and READY came on time with VOUT
regulated to the low hold (section 2, before). VOUT then crept up with the hold for milliseconds
with READY high.

### 3.2 Fix

In RAMP the soft-start opens the filter at the hold's end and a unity-gain buffer, run from the
bias, copies VREF onto the hold. The reference, no longer loaded by the hold, settles on about 0.5 pF,
its own and the filter's, and the hold follows it to handoff. At handoff the buffer turns off and
the filter closes, so in ON the hold filters the reference's supply coupling as before. The buffer
turns on in BIAS with the filter closed and its output open, because its pair takes charge from VREF
as its tail turns on, and the hold, not VREF alone, must absorb that charge (section 3.3). The charge
returns at handoff, with the filter closed, as a step of -1.2 to -2.0 mV on the hold that heals in
about 1 ms at tt_1v80_27c and 15 ms at ss_1v62_0c (model block runs).

| state | filter | buffer | buffer output |
|---|---|---|---|
| OFF, SETTLE, ON | closed | off | open |
| BIAS | closed | on | open |
| RAMP | open | on | closed |

The buffer is a pfet_01v8 pair (w=8 l=8) on a tail of IU with a low-threshold NMOS mirror (nfet_01v8_lvt, w=4 l=16) and 0.5 pF
of MIM on its output. Its offset stays on the hold after handoff and leaves through the filter in
milliseconds. In an ordinary wake the reference now also heals in RAMP the kicks that the
comparator's and the detector's enables put on the hold in BIAS, wholly at tt_1v80_27c and in part at
ss_1v62_0c, so the regulated VOUT of the vout bench moved from 1.0029 to 0.9995 V at tt_1v80_27c. The filter's switch sits at the hold's end, so that
the resistors hang on VREF whatever the switch. With the switch at VREF's end the operating point with
PD high came out with VREFH at 3.34 V at tt_1v80_27c (wake and powerup benches), and the wake from it
never reached HANDOFF. At the hold's end the operating point gave VREFH within 0.03 mV of VREF at the
three corners (a scratch operating-point run of the whole regulator).

### 3.3 Attempts with the hold apart from the reference in OFF

At ss_1v62_0c the hold, still loading the reference while PD is high, keeps both 30% low 1 ms after
VDD, and the 110 us of RAMP heal only half of it. Three attempts opened the filter in OFF as well, so
that the reference settles alone from the start, and turned the buffer on in BIAS with the filter
open. Each was a scratch run of retreg_core with the enables in the sequencer's order at ss_1v62_0c,
VREF settled at 0.4346 V before the enable.

| attempt | buffer | VREF after the enable |
|---|---|---|
| 1 | 5T, pfet pair w=12 l=4 with its n-well on the common source, tail 2 IU | 0.648 V at the end of BIAS (+0.21 V) |
| 2 | the same pair in the VDD well, w=6 l=8 | 0.513 V at the end of BIAS (+79 mV) |
| 3 | symmetrical OTA, pair w=8 l=2 at IU/4, output mirrors of 8 | 0.455 V 8 us after the enable, 0.441 V at handoff (+6.7 mV) |

The pair's channel and overlap charge moves VREF, a node of about 0.3 pF with a 0.7 Gohm source, by
tens of millivolts as the tail turns on, and the reference heals it with a time constant of about
0.5 ms. A kick of 6.7 mV left at handoff is 1.5% of VOUT in every ordinary wake at ss_1v62_0c. The
buffer therefore turns on with the filter closed, and the filter stays closed in OFF.

### 3.4 ss_1v62_0c: release 1 ms after VDD

The reference alone, with nothing on VREF, was 3.5% low 1 ms after a 10 us VDD ramp at ss_1v62_0c
and 0.5% low after 2 ms (scratch run of the extracted retreg_ref, 0.41945 and 0.43247 V against
0.43486 V), a time constant of 0.54 ms from its 46 pA into the 0.6 pF of its nodes. At the handoff
of a release 1 ms after VDD it is still about 2.6% low. No scheme on the hold can then bring VOUT
within 2% at READY, because the hold can only copy the reference. With the three attempts of section
3.3, this leaves powerup_ready out of reach at ss_1v62_0c for a release 1 ms after VDD. Its figure
as built is 15.42% in the CI run of 2026-12-25 and in the table below (15.34% in the single run of
section 2).

The release time that the design needs is given in the table below, from `signoff sim
crossings/retreg_crossings.toml powerup --corner ss_1v62_0c,tt_1v62_0c --at iload=5e-4 --at
tpor=1e-3,2e-2,3e-2` (extracted core, 2026-12-26). tt_1v62_0c, typical transistors at 1.62 V and 0
C, is a crossing of the operating range in that configuration.

| corner | tpor | VREF at PD | VOUT at READY | vfinal | ready_err_pct | first_wake_us |
|---|---|---|---|---|---|---|
| ss_1v62_0c | 1 ms | 0.3031 V | 0.8203 V | 0.9684 V | 15.42 | 169.5 |
| ss_1v62_0c | 20 ms | 0.4185 V | 0.9498 V | 0.9684 V | 2.05 | 185.5 |
| ss_1v62_0c | 30 ms | 0.4263 V | 0.9601 V | 0.9684 V | 0.98 | 186.5 |
| tt_1v62_0c | 1 ms | 0.3501 V | 0.9082 V | 0.9862 V | 8.05 | 156.5 |
| tt_1v62_0c | 20 ms | 0.4402 V | 0.9857 V | 0.9862 V | 0.20 | 163.5 |
| tt_1v62_0c | 30 ms | 0.4412 V | 0.9866 V | 0.9862 V | 0.11 | 163.5 |

A release 1 ms after VDD fails with typical transistors at 0 C as well, so the wait does not follow
the corner, which a die does not tell. The datasheet's condition is therefore T_POR = 30 ms for
every die, the shortest of the release times run that meets 2% at both corners. Releases later than
1 ms were not run at tt_1v80_27c and ff_1v98_70c, nor any release at the skewed corners.

## 4. Failures met by the bench

### 4.1 Registers forced wrong

Flip-flops forced to the set side by .ic, with PD high through the SoC driver, were cleared by reset
while VDD rose (READY at most 0.19 V), but the forced runs stopped with "timestep too small" when the
header opened. The bench starts the flip-flops from ngspice's own power-up state.

### 4.2 Step ceiling after PD falls

With a 10 us step ceiling for the whole run, VOUT's final value at ss_1v62_0c came out 1.128 V where
the wake bench gives 0.970 V. The bench adds breakpoints every 0.2 us from 5 us before PD falls.

### 4.3 Operating point at VDD = 0 V

An operating point at VDD = 0 V took a res_xhigh_po unit of the extracted bias out of its model's
range, an ngspice error that voids the run. The transient starts from every node at 0 V (uic), and
the bench's own operating point is solved with VDD at its value.

### 4.4 One long step while VDD ramps

One solver step of about 1 us at 1.2 us, while VDD ramped, took the extracted bias's resistor string
and the divider to kilovolts. The bench adds breakpoints every 0.1 us over the first 20 us and prints
no figure unless VOUT stayed between -0.1 V and VDD + 0.1 V.
