# Layout of retreg_ref and retreg_bias

The reference and the bias are drawn by layout/retreg_ref.py and layout/retreg_bias.py from the
units of layout/units.py, with klayout.db only. `make gds` writes build/gds/CELL.gds and
`make layout` runs DRC (the kit's KLayout deck and Magic's full rules) and LVS (Magic and netgen)
through the sign-off. Every figure below names the run that made it.

## 1. Units

Each device kind was drawn once as a tiny cell with its own schematic and run through DRC and LVS in
a scratch configuration of kind analog under build/
(`signoff run build/units/units.toml --only drc,lvs`), before any array was drawn. The cells and
their results are listed below.

| cell | device | drawn as | DRC | LVS |
|---|---|---|---|---|
| t_nlv | nfet_01v8 | w=1 l=1, 2 fingers, substrate tap | pass | match |
| t_plv | pfet_01v8 | w=1 l=1, 2 fingers, n-well and n-well tap | pass | match |
| t_hv | nfet_g5v0d10v5 | w=2 l=0.5, 2 fingers, HVI, thick-oxide tap | pass | match |
| t_nvt | nfet_03v3_nvt | w=2 l=0.9, 2 fingers, HVI, LVTN, LVID, HVNTM | pass | match |
| t_r69 | res_xhigh_po | w=0.69 l=5, straight, contact slots in both heads | pass | match |
| t_r35 | res_xhigh_po | w=0.35 l=5, straight | pass | match |

Magic's sky130A tech reads res_xhigh_po as poly under URPM, the poly resistor id (66/13) and NPC,
with no RPM, because RPM with URPM reads as neither resistor. The unit therefore draws URPM and no
RPM, as Magic's own generator for res_xhigh_po_0p69 does. Magic extracts a unit as res_xhigh_po_0p69
or _0p35 with the length of its 66/13 body, and LVS matches it to the schematic's res_xhigh_po of
that width.

## 2. Placement

The reference contains two rows, the divider and a guard ring. Row 1 holds XB and XA interdigitated
(D B B A B B B B A B B D), row 2 the native's four units centred on the same axis (D N N N N D).
Every unit is one finger of the schematic's width (40 um for XA and XB, 12 um for the native), and
the dummies (D) have every terminal on VSS, so LVS drops them. Both rows sit in one thick-oxide
region with substrate taps above, below and at both ends of row 1, and each row has one tip implant
(HVNTM) over all its units (section 3).

The divider holds 114 units of w=0.69 l=13.9 in 59 rows on a 1 um pitch. Each row is two units end
to end, joined in the middle by a straight met1 wire, so the units form two columns 19.56 um apart.
From the bottom, the rows are D M TBTBTBTTBTBTBTBTBTTBTBTBTBTTBTBTBTBTBTTBTBTBTBTTBTBTBTBT D. T is a
row of two units of the 63-unit leg VOUT to FB and B a row of the 51-unit leg FB to VSS. M holds the
leg VOUT to FB's last unit on the left and the leg FB to VSS's first on the right, and its middle
joint is FB. The dummy rows have both outer heads and the middle joint on VSS. Each leg's rows are
joined in series on its own met2 track on each side, starting from M and alternating sides, so the
middle joint of the T row next to M is the node two units above FB, which is the port BO. The row
sums put both legs' centroids at the same height, and M moves them 0.347 um apart across the rows,
inside half the 1 um pitch. FB and BO are labelled on their met1 joints in the middle channel,
where only the dummy rows' met2 to VSS runs, at the channel's two ends.

A closed substrate guard ring (tap, li and met1, 0.41 um wide) surrounds the reference and the
divider 1 um outside every other shape. Its own met1 strap joins it to the VSS trunk at the
reference's lower tap, and the top dummy row's middle joint reaches VSS on met2 through it.

The bias contains three rows and a block of resistor strips. Row A holds XN1 between XN2a..d with a
dummy at each end (D N2a N2b N1 N2c N2d D), buses over the diffusion and a substrate tap below. Row
B holds the other NMOS and the thick-oxide XSD at its end, with its own tip implant. Row C holds the
PMOS in one n-well, with XP1 and XP2 side by side between two shorted dummies of the same size
(gate, source and drain on VDD). Taps stand in rows B and C so that no diffusion is 15 um from one.
The series stacks (XP4a..d, XG1..4, XQ1..4, XK1..4) are each one diffusion of four gates. XR is 2
units of 29.8 um, XRN 8 of 56.5 um and XRP 9 of 58.11 um, all straight, joined head to head in met1.
The bias's schematic is unchanged, because LVS drops the shorted dummies and merges the series units
and the parallel devices. The reference's schematic has the divider's 114 units and the port BO, as
drawn.

The cells' sizes from the GDS, with the area as the sign-off gives it, are given in the table below.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| retreg_ref | 76.2 | 65.4 | 4983 |
| retreg_bias | 84.5 | 67.4 | 5691 |

With the amplifier (118.3 x 56.2 um), the drawn core fits the architecture's 150 x 150 um as the
reference and the bias stacked (84.5 x 132.8 um) with the amplifier turned a quarter beside them,
140.7 x 132.8 um in all.

## 3. Tip implant and matching checks

Every thick-oxide NMOS (XA, XB, their dummies, the native and XSD) lies under HVNTM drawn 185 nm
around its diffusion, one piece a row, at least 185 nm from the taps and the precision resistors.
Magic's sky130A tech adds HVNTM only when it writes GDS, its GDS reader ignores the layer, and the
kit's KLayout deck checks only HVNTM that is drawn, so the sign-off's DRC passes a cell without it.
layout/hvntm_check.py stands in. It takes the n-diffusion inside HVI and NSDM, grown by 185 nm,
minus HVNTM, and fails with the cell and the place when anything is left or when HVNTM comes within
185 nm of a poly resistor, URPM or RPM. Each GDS rule of `make gds` runs it on the GDS just written
and deletes a GDS that fails, and `make layout` runs it on each drawn cell before DRC and LVS.
On the cells as drawn it finds 18 thick-oxide n-diffusions in retreg_ref and 1 in retreg_bias, all
covered. Given a copy of each GDS with HVNTM removed, shrunk by 20 nm or drawn over the divider, it
failed and named the places. The planted fault tip_implant_missing (no HVNTM over row 1 of the
reference, which both DRC decks and LVS pass in a scratch copy) stops `make -B` of retreg_ref with
"not under HVNTM" in the run of signoff/retreg_ref.toml. Magic's own HVNTM, from reading each GDS
into Magic and writing it out again, lies wholly inside the drawn layer (retreg_ref 1119.5 um2 in 7
pieces against 1170.8 um2 in 2, retreg_bias equal).

LVS reduces the matched arrays to single devices and drops the dummies, so a scrambled placement
passes DRC and LVS. Each script therefore computes the centroids of its matched patterns from the
placed units' coordinates and raises CentroidError, which stops `make gds`, when two lie further
apart than the pattern allows. The patterns checked are listed in the table below.

| pattern | groups | allowed offset | as drawn |
|---|---|---|---|
| reference, row 1 | XA, XB | 0 | 0 |
| reference, rows 1 and 2 | the native, XA and XB (across the rows only) | 0 | 0 |
| divider | leg VOUT to FB, leg FB to VSS | 500 nm (half a pitch) | 347 nm |
| bias, K row | XN1, XN2a..d (told apart by their drains) | 0 | 0 |

The planted faults divider_scrambled (all T rows below all B rows) and k_row_swapped (XN1 swapped
with XN2b) each stop `make -B` of their cell with "centroid of the divider" and "centroid of the
bias's K row" (`signoff run` of each configuration).

## 4. Rows on the extracted netlist

Each configuration has one row on its block alone. The figures below are from
`signoff run signoff/retreg_ref.toml -j 2` and `signoff run signoff/retreg_bias.toml -j 2`
(extracted netlists, every corner) with the cells as described above. The schematic figures are
from `signoff sim signoff/CELL.toml BENCH --schematic` at the three corners, on the same schematics.

| row (bench) | bounds | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | schematic tt / ss / ff |
|---|---|---|---|---|---|
| vref (ref_vref) | 0.4250 to 0.4697 V | 0.44763 V | 0.43486 V | 0.45809 V | 0.44763 / 0.43486 / 0.45809 V |
| iu (bias_iu) | 150 to 400 nA | 250.75 nA | 194.19 nA | 343.04 nA | 250.74 / 194.18 / 343.02 nA |

The state printed beside the figures is given in the table below.

| state (extracted) | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| mid, beside vref | 0.163 V | 0.158 V | 0.166 V |
| reference current, beside vref | 0.68 nA | 46 pA | 16.3 nA |
| beta, beside vref | 0.44743 | 0.44743 | 0.44743 |
| VBN, beside iu | 0.638 V | 0.661 V | 0.614 V |

Both configurations end SIGNOFF PASS with zero DRC errors and an LVS match. With these cells
extracted, the whole circuit's vout bench gave VOUT = 1.0003 V at tt_1v80_27c and 500 uA, with
VREF at 0.44758 V (`signoff sim signoff/retreg.toml vout --corner tt_1v80_27c --at iload=5e-4
--samples 0`, soft-start and pass as schematics). The planted fault divider_via_missing
(tests/faults/ref_divider_via.patch) is caught by lvs in the run of signoff/retreg_ref.toml, and
the two centroid faults and the tip implant fault by their own commands. The CPU time of the whole runs (user plus system,
signoff and its tools) is given in the table below.

| configuration | CPU | wall |
|---|---|---|
| signoff/retreg_ref.toml (with its three faults) | 22.5 s | 13.4 s |
| signoff/retreg_bias.toml (with its fault) | 12.4 s | 9.4 s |

## 5. Design failures

### 5.1 A pfet gate contact too close to its diffusion

The first unit put the gate's licon 0.19 um from the diffusion, as in an nfet, and Magic's full
rules refused the pfet unit (licon.9 with psdm.5a, 0.235 um to p-diffusion, 4 places in t_plv, units
configuration). The gate licon now sits 0.235 um from the diffusion in every unit.

### 5.2 Diffusion too far from a tap

The bias's rows B and C had one tap each, at one end, and Magic found 29 n-diffusion and 19
p-diffusion places more than 15 um from a tap (LU.2, LU.3, signoff/retreg_bias.toml --only drc).
Taps were added within rows B and C. The reference's 40 um tall units then failed LU.2 in 24 places
with taps only above and below row 1, so tap columns were added at both ends of row 1. Drawn
overlapping the tap strips, these columns put licons too close (licon.1, licon.2) and left li and
met1 slivers (li.3, met1.2). They now abut the strips and are joined by one li and one met1
rectangle each.

### 5.3 Fingers in another model bin moved VREF

With XA and XB drawn as 4 fingers of 10 um and the native as 2 of 6 um, the extracted VREF was
0.43876 V and the reference current 0.832 nA at tt_1v80_27c, against 0.44763 V and 0.679 nA on the
schematic (ref_vref, `signoff sim`, tt). nfet_g5v0d10v5's model is binned by W, and 10 um fingers
fall in the 10 to 15 um bin where the schematic's 40 um devices use the 20 to 100 um one. Each unit
is now one finger at the schematic's width, and the extracted figures equal the schematic's to the
fifth digit.

### 5.4 No tip implant over the thick-oxide NMOS

The units drew HVNTM only around the native, so XA, XB, their dummies and XSD had no tip implant,
which the kit's models of nfet_g5v0d10v5 assume. Both DRC decks passed, because Magic regrows HVNTM
only when it writes GDS and ignores it when it reads one, and the kit's KLayout deck checks only
HVNTM that is drawn. Each row of thick-oxide NMOS now carries one HVNTM piece 185 nm around its
diffusion, and layout/hvntm_check.py, run by `make layout`, fails on any thick-oxide n-diffusion
outside it (section 3).

### 5.5 A scrambled matched array passed DRC and LVS

LVS merges the units of a matched array and drops its dummies before it compares, so the divider
drawn as all units of one leg above the other, or the bias's K row with XN1 at its end, passed DRC
and LVS. Each layout script now checks the centroids of its matched patterns and stops `make gds`
when one is off (section 3).

## 6. Not run

No antenna check is run by the sign-off on these cells, and density rules are not run (both noted by
signoff). Mismatch is not simulated in either configuration. The extracted netlists carry wiring
capacitance only (parasitics "c").
