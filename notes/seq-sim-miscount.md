# The sequencer miscounts in the whole-circuit transient (open)

**Failure.** In the wake runs of the whole regulator (retreg with its sequencer at transistor level)
the BIAS or SETTLE state sometimes lasted the wrong number of clocks: BIAS 40, 35, 31, 30 or 16
clocks instead of 32, SETTLE 29.6 us instead of 33 to 34, or the sequencer stayed in BIAS. Which run
miscounted depended on the corner and on ngspice's options, not on the circuit: with one netlist,
tt_1v80_27c counted right with reltol=1e-4 and wrong with default tolerances, trtol=1, gear,
chgtol=1e-18 or 1e-16, or a 10 ns step ceiling (scratch copies of the wake deck, 400 us). The first
whole sign-off run (2026-12-24) gave BIAS 40 clocks at ss_1v62_0c and 35 at ff_1v98_70c, so the
bench's sequence check withheld wake_us there.

**Cause.** ngspice took one time step across a clock edge and the flip-flops' answer to it. A run of
the sequencer alone at ss_1v62_0c (100 ps clock edges, default options, 50 us) counted 0 to 27 and
then 20: on the edge from 27 to 28 the solver went from the edge's start straight to 1.18 ns after it,
with the clock, the gated clock and the counter's outputs all switched within that one step and
ringing afterwards (trapezoidal ringing of +-0.03 V on every node). Bit 3's D input has a real static
hazard in that window (bit 2 rises before the AND of bits 0 and 1 falls), harmless on silicon,
where the master latch has closed before it, but inside one solver step the latch saw it. The RTL and
the mapped netlist count right in Icarus (586 checks), and the sequencer alone counts right with a
5 ns step ceiling (notes/seq-first-cut.md, F6).

Tried and not kept: 2 ns clock edges; estimated wire loads on the sequencer's nets (kept as wire
loads, not as the fix); cshunt=1e-15 (ss right, ff wrong); gmin=1e-15 (ff right, ss wrong); gear;
a 5 ns step ceiling over the whole run (over 14 minutes, past the bench's time limit).

**Fix found, not adopted yet.** Two time-step guide sources (pulses into 1 Mohm, not connected to
the circuit) whose corners put breakpoints 0.05, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4 and 12.8 ns after every
clock edge, so that no step spans an edge and the flip-flops' answer. The sequencer alone then
counted 32 at ss_1v62_0c and at ff_1v98_70c (50 us runs), and the whole wake at ss_1v62_0c, 500 uA
counted right (BIAS 32.0 us, SETTLE 33.6 us, wake 187.5 us; signoff sim, schematic). A whole CI run
of the guided benches on a clean clone then counted right in five of the six wake runs of the row
that had finished (BIAS 32.0 us, SETTLE 33.6 to 33.9 us; wake_us 154.5 us at tt_1v80_27c, 187.5 us at
ss_1v62_0c, 126.5 us at ff_1v98_70c, at 0 and 500 uA alike); the sixth (ss, no load) was still
running after 19 minutes of CPU, and the planted fault's six wake runs had not started when this
session had to stop. Each guided wake run takes about 14 to 20 minutes of CPU against about 6
without guides, so the row's and the fault's twelve runs do not fit the CI budget of 40 minutes.
The committed benches are without guides.
Next: guides on the rising edge only and fewer of them (the flip-flops act on the rising edge),
or a shorter wake run, then the whole sign-off again.

**Guard.** The wake bench checks the sequence it measures (BIAS 32 clocks, READY 33 to 35 clocks
after HANDOFF) and prints no figure when it is wrong, so a miscount is never a wake time. The rows
wake and wake_overshoot stay pending at ss_1v62_0c and ff_1v98_70c, and with them the planted fault,
which the sign-off cannot judge while the row fails without it.
