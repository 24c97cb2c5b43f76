# Error amplifier and pass device, first cut

## 1. Stand-in runs

The first cut of retreg_ea and retreg_pass was sized in scratch ngspice decks in the eapass run.
Each deck holds the amplifier and the pass device with an ideal 5 Mohm divider of beta 0.45, an
ideal 250 nA stand-in bias into diode-connected unit devices, INP = 0.45 V, and the 100 pF rail as
four kit MIM instances. These are stand-in runs, not the project's benches, and each figure below
names its deck and corner. The design failures met in them are given below with their causes and
fixes.

## 2. Native follower length

Every instance of the native follower with l=0.908 stopped with "could not find a valid modelname".
The model bins end at lmax = 0.90799999 um, just below 0.908, and 0.908 um is not on the 5 nm grid
anyway. The follower uses L = 0.9 um, the longest on-grid length inside the bins. The architecture's
L = 0.908 um (retreg: architecture and budgets, Blocks, and Design review of the plan, R3) reads as
0.9 um here.

## 3. Input pair and tail

The pfet_01v8 input pair is not in weak inversion, and at ss it has no room for a cascoded tail. At
250 nA with the gate at 0.45 V, a w=20 l=4 pair device needs Vsg = 1.06 V at ss_1v62_0c (device
sweep, eapass scratch). Its gm/I peaks near 40 /V only below 1 nA and is about 20 /V at 250 to 500
nA, even for W/L = 240. The kit's pfet_01v8 threshold at these current densities is near 0.9 to 1.0
V, not the 0.63 V quoted at the kit's test bias. With VDD = 1.62 V and a common mode of 0.45 V the
tail gets about 0.3 V.

The pair is therefore wide and short (w=120 l=0.5, bulk tied to its common source), with Vsg 0.83 V.
The tail is made of single units without a cascode, 0.23 V above their vdsat (saturation deck,
ss_1v62_0c, 500 uA). The architecture's slew and UGF estimates assumed a weak-inversion pair, and
the Gm per tail current is about two thirds of that.

## 4. Offset

The first offset was 1.74 mV sigma against a target of 1.5 mV, from 30 fixed seeds at tt_1v80_27c
with a 3 IU tail, IU folded branches and sinks of 2.5 IU. Runs that kept mismatch on one group at a
time gave the figures in the table below.

| group with mismatch | offset sigma |
|---|---|
| input pair | 0.94 mV |
| folding sinks | 1.23 mV |
| mirror | 0.66 mV |

Each sink carried more current than a pair device, and a sink's gm/I, set by VBN, is near the
pair's, so its threshold error reached the input at more than its own size. The fix is a tail of 4
IU and folded branches of IU/2. The sinks stay at 2.5 IU, and the cascodes are now two series units,
so VBNC and VBPC still hold the drains at about 0.22 V. The offset is then 1.40 mV sigma with a mean
of -0.16 mV (30 seeds, tt_1v80_27c). The supply current is still 5 IU by count, 1.15 uA measured (iq
deck, tt_1v80_27c).

## 5. Unity-gain frequency

The architecture's 15 pF was sized for a weak-inversion Gm, and the UGF came out first too low, then
too high. The loop deck with no load gave the figures in the table below. The 40 kHz aim is at tt.

| tail | Cc | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| 3 IU | 12 pF | 36.3 kHz | 31.7 kHz | |
| 4 IU | 10 pF | 51.7 kHz | | |
| 4 IU | 12 pF, two 55 x 55 um MIM instances | 43.5 kHz | 38.2 kHz | 48.5 kHz |

Cc = 12 pF is kept.

## 6. Output cascode at ss, 500 uA

With VG = 1.299 V (VDD - 0.321 V) the output PMOS cascode has 9 mV of Vds above vdsat (saturation
deck, ss_1v62_0c). The loop still holds. VOUT moves 0.06 mV from 500 uA to 1.2 mA, where VG = 1.375
V = VDD - 0.245 V (swing points, ss_1v62_0c). This cut has no fix. If the drawn core's extraction or
the real bias's VBPC makes this worse, the first fix to try is a P cascode of higher current density
(narrower than the unit), which lifts the mirror's drains toward VDD.

## 7. Bench traps

These traps were met in the scratch decks.

In a `.control` `let`, `<` is a shell redirection, so the state check silently wrote a file. The
decks use `lt` and `gt`.

A vector from the previous analysis must be reached through its plot's name (`set p1 = $curplot`,
then `{$p1}.tv`). Without that the loop gain's second half was taken from no vector, and a second
load point got no figure.

Every operating point warns "singular matrix: check nodes xp.rb1 and xp.xrb2.t2", which are internal
nodes of the res_xhigh_po bleeder. The bleeder current is still right, 2.50 uA at tt with 1 V over
about 400 kohm.

A DC sweep of the load prints "out of range for ^" at some steps, from the voltage-coefficient
expression of the same model. At 500 uA the sweep agrees with a plain operating point (VG 1.29872
V), and the swing figures above are from operating points.
