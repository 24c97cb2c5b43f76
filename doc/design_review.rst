Design review cases held against the plan
=========================================

Cases from the second review of the plan that held, each in short, with what covers it now.

1. Repeated PD cycles drain VREF at ss_1v62_0c
----------------------------------------------

At ss_1v62_0c the reference supplies tens of picoamperes (47 pA in the vout bench), so a charge
that each PD cycle moves onto or off the VREF hold node heals over tens of milliseconds, and it moves
with the same sign every cycle: at handoff the soft-start's VSET node (the amplifier's input
capacitance) meets VREF at the ramp's value, a few millivolts above VREF, and the mux's channel
charge splits between the two. A single wake from a settled VREF cannot show it.

What covers it: the mux in ``retreg_ss`` is break-before-make (two non-overlapping controls), with a
half-size dummy on the VREF side, and the VREF hold is 20 pF. The ``pdcycle`` bench runs three wakes
of 300 us each at 500 uA and reads VOUT late in ON each cycle; the project's row ``pd_cycles``
bounds the drift over 40 cycles (the per-cycle change times 40, with no recovery by the reference)
to 20 mV, 2% of VOUT, at ss_1v62_0c. First figure (``signoff sim`` of ``pdcycle`` at ss_1v62_0c,
schematic): VREF rises 72 uV a cycle (about 1.4 fC into 20 pF), VOUT 160 uV a cycle, 6.4 mV over 40
cycles.
