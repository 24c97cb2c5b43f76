# First power-up: T_POR and the forced register state

**T_POR is about four times the architecture's estimate.** The architecture gives about 12 ms for
VREF to settle within 0.5% from 0 V at ss_1v62_0c. A scratch run of retreg_core alone, powered down
(every enable low, HDR_B high), with VDD ramped from 0 to 1.62 V in 10 us at ss_1v62_0c gave VREF
0.4016 V at 10 ms, 0.4274 V at 30 ms, 0.4323 V at 50 ms and 0.4340 V from 100 ms on (tran 100u
200m, 7 s of CPU). Its 0.5% band (above 0.4318 V) is reached near 45 ms. The cause is the one of
design review R2: the reference's current at ss_1v62_0c is tens of picoamperes and falls
exponentially as VREF nears its value, while it charges the 20 pF hold. The powerup bench therefore
holds PD for T_POR = 60 ms and prints t_por_us, which must come before PD falls. The datasheet's
operating condition must state 60 ms, not 12 ms.

**Registers forced wrong.** With every flip-flop's master and slave latches forced to the set side
by .ic (0.4 V with VDD at 0 V) and PD high through the SoC driver, a 50 us scratch run at
ss_1v62_0c showed each Q rise to 0.17 to 0.23 V near 5 us (VDD then about 0.8 V) and fall to a few
nanovolts as reset took hold, with READY at most 0.19 V. The state after T_POR is then the reset
state whether or not it was forced. In the whole 60 ms powerup run, though, the forced runs stopped
with "timestep too small" at the moment the header opened, 34 us after PD fell (three variants:
10 us step ceiling, 0.2 us breakpoints after PD, PD on the falling clock edge), while the same run
without .ic went through. Forcing the clock gate's latch as well made 0.3 ms of the ramp take
minutes. The committed bench starts the flip-flops from ngspice's own power-up state and prints
READY's highest value during the ramp (ready_ramp_max) in its state line.

**Step ceiling after PD falls.** With a 10 us step ceiling for the whole run, VOUT's final value at
ss_1v62_0c, 500 uA, came out 1.128 V (and 0.737 V with a 2 us ceiling and the forced state), where
the wake bench gives 0.970 V, and READY came 6.5 us earlier than in the wake bench. The bench keeps
the 10 us ceiling for the quiet milliseconds and adds breakpoints every 0.2 us from 5 us before PD
falls, the wake bench's ceiling.

**Operating point at VDD = 0 V.** With the core extracted, the first CI run of the bench gave no
figure at two corners. At tt_1v80_27c the operating point's first Newton pass took a res_xhigh_po
unit of the extracted bias out of its model's range ("out of range for ^"), an ngspice error that
voids the run. At ss_1v62_0c the run stopped with "timestep too small" on the FB source when the
header opened, 34 us after PD fell. The bench now starts the transient from every node at 0 V
(uic), the true state with VDD at 0 V. Scratch runs of that deck at 500 uA (`signoff sim`, extracted
core) gave:

| corner | t_por_us | wake_us | ready_early | ready_ramp_max | CPU |
|---|---|---|---|---|---|
| tt_1v80_27c | 3412 | 154.5 | 0 | 0.151 V | 505 s |
| ss_1v62_0c | 42635 | 187.5 | 0 | 0.157 V | 546 s |
