# The sequencer miscounted in the whole-circuit transient

**Failure.** In the first wake runs of the whole regulator (retreg with its sequencer at transistor
level, tt_1v80_27c, 500 uA) the BIAS state lasted 40, 30 or 16 clocks instead of 32, or the sequencer
never left BIAS, depending on ngspice's options (default tolerances; trtol=1; chgtol=1e-18 or 1e-16;
a 10 ns step ceiling). A debug run (50 us, default options, CLK edges of 2 ns) read the counter at
mid-cycle: 0, 1, ... 19, then 17, 18, 23, 17: on the edge from 19 to 20 bit 1 cleared but bits 0
and 2 kept their old values. Only reltol=1e-4 gave 32 clocks, at twice the run time (13 min for
600 us).

**Cause.** The bench's CLK had 2 ns edges, and the clock gate's output follows the pin's slow edge, so
the flip-flops' clock edge, their clock-to-Q change (about 0.8 ns) and the new D from the counter's
logic all fell inside one or two time steps of the solver. Within such a step the master latch saw
the new D while it was still open: a hold race made by the solver, not by the circuit, whose common
clock leaves about 0.8 ns of hold slack (the RTL and the mapped netlist count right in Icarus, and the
sequencer alone counts right with a 5 ns step ceiling; notes/seq-first-cut.md).

**Fix.** CLK edges of 100 ps, as a clock from the SoC's clock tree has: the edge now sits between two
close breakpoints and is over before the flip-flops answer. With default tolerances the same 50 us
debug run counted 0 to 31 and wrapped. The wake bench also checks the sequence it measures (BIAS
32 clocks, READY 33 to 35 clocks after HANDOFF) and prints no figure when it is wrong.
