# First power-up

## 1. Operating condition

The powerup bench ramps VDD from 0 V, holds PD for T_POR = 60 ms and prints t_por_us, the time VREF
takes to settle, which must come before PD falls. The datasheet's operating condition must state 60
ms, not the architecture's 12 ms.

The bench starts the transient from every node at 0 V (uic), the true state with VDD at 0 V. The
flip-flops start from ngspice's own power-up state, and the bench prints READY's highest value
during the ramp (ready_ramp_max) in its state line. It keeps a 10 us step ceiling for the quiet
milliseconds and adds breakpoints every 0.2 us from 5 us before PD falls, the wake bench's ceiling.

## 2. Results

Scratch runs of the bench at 500 uA (`signoff sim`, extracted core) gave the figures in the table
below.

| corner | t_por_us | wake_us | ready_early | ready_ramp_max | CPU |
|---|---|---|---|---|---|
| tt_1v80_27c | 3412 | 154.5 | 0 | 0.151 V | 505 s |
| ss_1v62_0c | 42635 | 187.5 | 0 | 0.157 V | 546 s |

With the detector and the redrawn reference extracted, the CI run of 2026-12-25 gave the figures in
the table below. At ss_1v62_0c VREF now settles 51.9 ms after VDD, 8 ms inside T_POR, where it had
17 ms before.

| corner | t_por_us | wake_us | ready_early | ready_ramp_max | VOUT over the run |
|---|---|---|---|---|---|
| tt_1v80_27c | 4242 | 154.5 | 0 | 0.192 V | -0.6 mV to 1.0066 V |
| ss_1v62_0c | 51906 | 187.5 | 0 | 0.233 V | -0.6 mV to 0.9719 V |
| ff_1v98_70c | 391 | 126.5 | 0 | 0.127 V | -0.7 mV to 1.0310 V |

## 3. VREF settling

T_POR is about four times the architecture's estimate, which gives about 12 ms for VREF to settle
within 0.5% from 0 V at ss_1v62_0c. A scratch run of retreg_core alone at ss_1v62_0c, powered down
(every enable low, HDR_B high), with VDD ramped from 0 to 1.62 V in 10 us (tran 100u 200m, 7 s of
CPU) gave the VREF values in the table below.

| time | VREF |
|---|---|
| 10 ms | 0.4016 V |
| 30 ms | 0.4274 V |
| 50 ms | 0.4323 V |
| 100 ms on | 0.4340 V |

Its 0.5% band (above 0.4318 V) is reached near 45 ms. The cause is the one of design review R2. The
reference's current at ss_1v62_0c is tens of picoamperes and falls exponentially as VREF nears its
value, while it charges the 20 pF hold.

## 4. Failures met

### 4.1 Registers forced wrong

A 50 us scratch run at ss_1v62_0c forced every flip-flop's master and slave latches to the set side
by .ic (0.4 V with VDD at 0 V), with PD high through the SoC driver. Each Q rose to 0.17 to 0.23 V
near 5 us, with VDD then about 0.8 V, and fell to a few nanovolts as reset took hold, with READY at
most 0.19 V. The state after T_POR is then the reset state whether or not it was forced.

In the whole 60 ms powerup run, though, the forced runs stopped with "timestep too small" at the
moment the header opened, 34 us after PD fell, while the same run without .ic went through. Three
variants failed the same way (a 10 us step ceiling, 0.2 us breakpoints after PD, and PD on the
falling clock edge). Forcing the clock gate's latch as well made 0.3 ms of the ramp take minutes.
The committed bench therefore starts the flip-flops from ngspice's own power-up state.

### 4.2 Step ceiling after PD falls

With a 10 us step ceiling for the whole run, VOUT's final value at ss_1v62_0c, 500 uA, came out
1.128 V where the wake bench gives 0.970 V, and READY came 6.5 us earlier than in the wake bench.
With a 2 us ceiling and the forced state it came out 0.737 V. The bench now adds breakpoints every
0.2 us from 5 us before PD falls.

### 4.3 Operating point at VDD = 0 V

With the core extracted, the first CI run of the bench gave no figure at two corners. At tt_1v80_27c
the operating point's first Newton pass took a res_xhigh_po unit of the extracted bias out of its
model's range ("out of range for ^"), an ngspice error that voids the run. At ss_1v62_0c the run
stopped with "timestep too small" on the FB source when the header opened, 34 us after PD fell. The
bench now starts the transient from every node at 0 V (uic).

### 4.4 One long step while VDD ramps

With the detector extracted, the CI run of 2026-12-24 gave no powerup figure at tt_1v80_27c: the run
stopped with "timestep too small" at the first clock edge after T_POR. The run's vectors showed the
cause 60 ms earlier. The solver took one step of about 1 us at 1.2 us, while VDD ramped from 0 V,
and the nodes of the extracted bias's res_xhigh_po string and of the reference's divider went to
kilovolts and beyond. VOUT then sat at 33 kV through T_POR. The runs at ss_1v62_0c and ff_1v98_70c
printed figures, but their state line did not show the rail, so a run that had left the circuit in
the same way could not be told from a good one.

The bench now adds breakpoints every 0.1 us over the first 20 us, while VDD ramps, and prints
VOUT's highest and lowest values over the whole run in its state line. It prints no figure unless
VOUT stayed between -0.1 V and VDD + 0.1 V.
