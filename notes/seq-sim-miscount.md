# The sequencer miscounts in the whole-circuit transient (open)

**Failure.** In the wake runs of the whole regulator (retreg with its sequencer at transistor level)
the BIAS or SETTLE state sometimes lasts the wrong number of clocks: BIAS 40, 35, 31, 30 or 16
clocks instead of 32, SETTLE 29.6 us instead of 33 to 34, or the sequencer stays in BIAS. Which run
miscounts depends on the corner and on ngspice's options, not on the circuit: with the same netlist,
tt_1v80_27c counted right with reltol=1e-4 and wrong with default tolerances, trtol=1, gear,
chgtol=1e-18 or 1e-16, or a 10 ns step ceiling (scratch copies of the wake deck, 400 us). A debug run
(default options, CLK edges of 2 ns, tt) read the counter at mid-cycle: 0, 1, ... 19, then 17, 18,
23, 17: on the edge from 19 to 20 bit 1 cleared while bits 0 and 2 kept their values. At ss_1v62_0c
with 100 ps edges the counter went from 7 to 12 in SETTLE.

**What is known of the cause.** The RTL and the mapped netlist count right in Icarus (586 checks),
and the sequencer alone at transistor level counts right at all three corners with a 5 ns step
ceiling, gear and trtol=1 (notes/seq-first-cut.md, F6, where one dfrtp_1 was seen to change state
with its clock at rest in the first step after a clock breakpoint). The flip-flops share one gated
clock, so the circuit itself has a hold margin of about one clock-to-Q delay; the kit's cell netlists
have no junction areas and no wiring, which leaves the latches' inner nodes with very little
capacitance. Steps taken so far, none a fix on its own:
- CLK edges of 100 ps instead of 2 ns (the benches' clock now): the 50 us debug run at tt then
  counted 0 to 31 right; tt at 0 and 500 uA count right; ss_1v62_0c at 500 uA and ff_1v98_70c with
  no load still miscounted.
- Estimated wire loads on every net of the sequencer (2 fF plus 1 fF a pin, scripts/seq2spice.py):
  ss and ff still miscounted.
- cshunt=1e-15 (1 fF on every node): ss_1v62_0c at 500 uA counted right (wake 187.5 us), ff with no
  load did not. Not adopted: it is not a fix.
- A 5 ns step ceiling over the whole 600 us run: over 14 minutes for one run, too slow for the
  sign-off; not finished.

**Guard.** The wake bench checks the sequence it measures (BIAS 32 clocks, READY 33 to 35 clocks
after HANDOFF) and prints no figure when it is wrong, so a miscount is never a wake time. The rows
wake and wake_overshoot stay pending at the corners where it happens.

**Next.** Try the sequencer's flip-flops with the kit's junction areas (the helper's run that had
them counted right), a ceiling on the step only around clock edges, or the same check on the
sequencer alone inside the whole-circuit deck to see which flip-flop flips first.
