# Error amplifier and pass device: first cut

Design failures met while making the first cut of retreg_ea and retreg_pass, each with its cause and
fix. Figures come from scratch ngspice decks in the eapass run (ea + pass, an ideal 5 Mohm divider
with beta 0.45, an ideal 250 nA stand-in bias into diode-connected unit devices, INP = 0.45 V, the
100 pF rail as four kit MIM instances); each figure names its deck and corner. These are
stand-in runs, not the project's benches.

**The native follower at L = 0.908 um would not simulate.** Every instance with l=0.908 stopped
with "could not find a valid modelname". Cause: the model bins end at lmax = 0.90799999 um, just
below 0.908, and 0.908 um is not on the 5 nm grid anyway. Fix: L = 0.9 um, the longest on-grid
length inside the bins. The plan's L = 0.908 um (retreg: architecture and budgets, Blocks;
Design review of the plan, R3) reads as 0.9 um here.

**The pfet_01v8 input pair is not in weak inversion, and at ss it has no room for a cascoded
tail.** At 250 nA with the gate at 0.45 V, a w=20 l=4 pair device needs Vsg = 1.06 V at
ss_1v62_0c (device sweep, eapass scratch); gm/I peaks near 40 /V only below 1 nA and is about 20 /V
at 250 to 500 nA even for W/L = 240. Cause: the kit's pfet_01v8 threshold at these current
densities is near 0.9 to 1.0 V, not the 0.63 V quoted at the kit's test bias. With VDD = 1.62 V
and a common mode of 0.45 V the tail gets about 0.3 V. Fix: a wide, short pair (w=120 l=0.5,
bulk tied to its common source), Vsg 0.83 V; tail of single units without a cascode, 0.23 V above
their vdsat (saturation deck, ss_1v62_0c, 500 uA). The plan's slew and UGF estimates assumed a
weak-inversion pair: the Gm per tail current is about two thirds of that.

**First offset was 1.74 mV sigma (target 1.5 mV).** 30 fixed seeds at tt_1v80_27c with a 3 IU tail,
IU folded branches and sinks of 2.5 IU. Runs that kept mismatch on one group at a time put the
pair at 0.94 mV, the folding sinks at 1.23 mV and the mirror at 0.66 mV. Cause: each sink carried
more current than a pair device, and a sink's gm/I, set by VBN, is near the pair's, so its
threshold error reached the input at more than its own size. Fix: tail 4 IU and folded branches
IU/2 (sinks still 2.5 IU; cascodes now two series units, so VBNC and VBPC still hold the drains at
about 0.22 V): 1.40 mV sigma, mean -0.16 mV (30 seeds, tt_1v80_27c). The supply current is still
5 IU by count (1.15 uA measured, iq deck, tt_1v80_27c).

**UGF too low, then too high.** With the 3 IU tail and Cc = 12 pF the UGF was 36.3 kHz at tt and
31.7 kHz at ss (loop deck, no load): under the 40 kHz aim at tt. With the 4 IU tail and 10 pF it
rose to 51.7 kHz at tt. Cause: the plan's 15 pF was sized for a weak-inversion Gm. Fix: Cc = 12 pF
(two 55 x 55 um MIM instances): 43.5 / 38.2 / 48.5 kHz at tt / ss / ff, no load.

**The output cascode is at the edge of saturation at ss, 500 uA.** With VG = 1.299 V (VDD - 0.321 V)
the output PMOS cascode has 9 mV of Vds above vdsat (saturation deck, ss_1v62_0c). The loop
still holds: VOUT moves 0.06 mV from 500 uA to 1.2 mA, where VG = 1.375 V = VDD - 0.245 V (swing
points, ss_1v62_0c). No fix in this cut. If the drawn core's extraction or the real bias's VBPC
makes this worse, the first fix to try is a P cascode of higher current density (narrower than
the unit), which lifts the mirror's drains toward VDD.

**Bench traps met (scratch decks).** In a `.control` `let`, `<` is a shell redirection (the state
check silently wrote a file): use `lt`/`gt`. A vector from the previous analysis must be reached
through its plot's name (`set p1 = $curplot`, then `{$p1}.tv`); without that the loop gain's
second half was taken from no vector, and a second load point got no figure. Every operating
point warns "singular matrix: check nodes xp.rb1 and xp.xrb2.t2" (internal nodes of the
res_xhigh_po bleeder): the bleeder current is still right (2.50 uA at tt, 1 V over about
400 kohm). A DC sweep of the load prints "out of range for ^" from the same model's
voltage-coefficient expression at some steps; at 500 uA the sweep agrees with a plain operating
point (VG 1.29872 V), and the swing figures above are from operating points.
