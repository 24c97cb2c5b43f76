# Drawn error amplifier

## 1. Cell

layout/retreg_ea.py draws retreg_ea from layout/units.py and writes build/gds/retreg_ea.gds
(`make gds`). The schematic, spice/retreg_ea.spice, needed no change. LVS merges the parallel
fingers and drops the shorted dummies, so the first cut's netlist matches the drawing as it is.

The cell is 118.3 x 56.2 um, 6,641 um2 (the sign-off's retreg_ea.area_um2). With the drawn reference
(76.2 x 65.4 um, its guard ring included) and bias (84.5 x 67.4 um) the core holds about 17,300
um2. It fits the architecture's 150 x 150 um with the reference and the bias stacked (84.5 x 132.8
um) and the amplifier turned a quarter beside them (56.2 x 118.3 um), 140.7 x 132.8 um in all. The
sinks' row alone is 104 um long.

## 2. Placement

The devices sit in rows. Each row takes its source and drain strips down in met1 to one met2 track a
net below the row, and its gate straps up in met1 to one met2 track a net above it. Every net that
has more than one track runs up a met1 trunk left of the rows. The rows are listed in the table
below.

| row | devices | placement |
|---|---|---|
| folding sinks | XSA1..5, XSA1B..5B, XSB1..5, XSB1B..5B | ten strings of two on one diffusion, A B B A A B B A A B (centroids 4.4 and 4.6 string pitches), neighbouring strings sharing a drain or the vssa strip, a dummy at each end |
| N cascodes | XCNA, XCNA2, XCNB, XCNB2 | each side one string of two, side by side, a dummy at each end |
| tail | XT1..4 | four fingers on one diffusion, a dummy at each end, XIP and XSWP beside it |
| P cascodes | XCPA, XCPA2, XCPB, XCPB2 | as the N cascodes |
| mirror | XMA1, XMA1B, XMB1, XMB1B | two strings of two sharing the supply strip in the middle, a dummy at each end |
| input pair | XPP, XPN, 6 fingers of w=20 each | two rows, A B B A A B over B A A B B A, on one diffusion a row with neighbours sharing a source or a drain, a dummy at each row end, its own n-well tied to s by a tap in each row |

The sinks' switch XSWN and the inverter XIN share the sinks' row. The three PMOS rows share one
n-well on VDD. The pair's gates are contacted per finger, A above the row and B below it
(units.mos_split), so each side has one strap. Every dummy has gate, source and drain on one net
(VSS, VDD, or s in the pair's well).

The pair sits right of the PMOS rows, and its five nets leave on met3 to the outermost trunks, whose
via stacks no other net's met2 track crosses. The script moves the pair up until that holds.

The script computes the centroids of its matched patterns from the placed units' coordinates and
stops `make gds` with CentroidError when two lie further apart than the pattern allows
(layout/units.py). The patterns checked are listed in the table below.

| pattern | groups | allowed offset | as drawn |
|---|---|---|---|
| input pair | XPP's six fingers, XPN's six, over both rows | 0 | 0 |
| folding sinks | the five strings on a, the five on b | 1716 nm, a fifth of a string's pitch | 1716 nm |

Five strings a side on ten places cannot bring the two centroids closer than a fifth of a string's
pitch. The mirror's two strings and the cascodes' two sides stand side by side and are not checked.
The amplifier has no thick-oxide NMOS, and the tip implant check of `make layout` finds none in it.

## 3. Open-loop gain row

benches/ea_gain.sp sweeps the differential input about a common mode of 0.45 V. The real retreg_bias
is enabled through kit buffers. The output carries the pass follower and Cc of retreg_pass, built
from the same kit devices and sizes (native w=240 l=0.9 nf=24, two 55 x 55 um MIM), with the rail on
the follower's source. gain_db is 0.4 V over the input step that takes VG from 0.9 to 1.3 V, and the
row asks at least 60 dB. The state printed beside the figure is VG at both ends of the sweep (below
0.3 V and above 1.4 V) and VBN and VBP of the bias.

At 60 dB the gate's 0.4 V swing from no load to 500 uA moves the input by 0.4 mV, under a third of
the architecture's 1.5 mV offset budget. It moves VOUT by 0.9 mV, a fifth of the 5 mV load
regulation row.

The figures in the table below come from `signoff run signoff/retreg_ea.toml` (extracted amplifier
and bias, wiring capacitance only) and from
`signoff sim signoff/retreg_ea.toml ea_gain --schematic`.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| gain_db, extracted | 85.69 | 84.09 | 86.30 |
| gain_db, schematic | 85.70 | 84.09 | 86.30 |
| offset_mv (systematic, at VG = 1.1 V), extracted | 0.023 | 0.044 | 0.008 |
| VG at the sweep's ends (V), extracted | 0.210 / 1.648 | 0.187 / 1.476 | 0.249 / 1.812 |
| VBN / VBP (V), extracted | 0.638 / 0.701 | 0.661 / 0.487 | 0.614 / 0.931 |

The whole configuration (DRC in KLayout and Magic, LVS, extraction, and the bench at three corners)
ended SIGNOFF PASS with zero DRC errors and an LVS match for retreg_ea and retreg_bias, with 408.6
fF of extracted wiring on the amplifier. It took 502 s of CPU, 323 s on two cores
(`signoff run signoff/retreg_ea.toml -j 2`), and the three DC sweeps take nearly all of it. The
first placement gave the same gains to 0.01 dB in 505 s of CPU on one core. With the bias's XP1
and XP2 between dummies and the tip implant on XSD, the same command again ended SIGNOFF PASS with
the gains of the table to 0.01 dB, in 545 s of CPU and 345 s on two cores.

## 4. Failures met

### 4.1 The DC sweep stopped on the bleeder's model

With retreg_pass itself as the load, the sweep drove VOUT far from 1 V, and the bleeder's
res_xhigh_po printed "out of range for ^" more than 600 times (ea_gain, tt_1v80_27c, schematic). Any
ngspice error voids a sign-off run. The bench therefore draws the pass device's gate load from the
same kit devices as retreg_pass (follower and Cc), with a load on the rail that is zero at 0 V in
place of the bleeder.

### 4.2 The row was met only on the schematic

The first configuration drew only retreg_ea, and the sign-off refused the extracted figure because
the bench's bias had no layout ("retreg_bias has no layout yet; met on the schematic",
`signoff run signoff/retreg_ea.toml`). The configuration now lists the drawn bias's layout as well,
so DRC and LVS run on both cells and the row holds with both extracted.

### 4.3 The first placement wasted half its box

With the pair stacked above the PMOS rows the cell was 118.3 x 88.9 um (10,512 um2) and L-shaped,
because the sinks' row sets the width. The pair moved beside the PMOS rows, with its nets on met3 to
the outermost trunks, which gives 118.3 x 56.2 um.
