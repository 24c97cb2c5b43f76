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

The reference contains two rows and the divider. Row 1 holds XB and XA interdigitated (D B B A B B B
B A B B D), row 2 the native's four units centred on the same axis (D N N N N D). Every unit is one
finger of the schematic's width (40 um for XA and XB, 12 um for the native), and the dummies (D)
have every terminal on VSS, so LVS drops them. Both rows sit in one thick-oxide region with
substrate taps above, below and at both ends of row 1. The divider is one column of 40 strips of
w=0.69 l=41.7 on a 1 um pitch, ordered D TBTBTBTBTTBTBTBTBTBTTBTBTBTBTTBTBTBTBT D (T of the 21-unit
leg VOUT to FB, B of the 17-unit leg FB to VSS). The legs' centroids are 19.524 and 19.471 pitches
from the bottom, 0.053 pitch apart. Each leg is joined in series on its own met2 track on each side,
and both ends of each dummy strip are on VSS.

The bias contains three rows and a block of resistor strips. Row A holds XN1 between XN2a..d with a
dummy at each end (D N2a N2b N1 N2c N2d D), buses over the diffusion and a substrate tap below. Row
B holds the other NMOS and the thick-oxide XSD at its end, row C the PMOS in one n-well with XP1 and
XP2 side by side between XP3 and the XP4 stack. Taps stand in rows B and C so that no diffusion is
15 um from one. The series stacks (XP4a..d, XG1..4, XQ1..4, XK1..4) are each one diffusion of four
gates. XR is 2 units of 29.8 um, XRN 8 of 56.5 um and XRP 9 of 58.11 um, all straight, joined head
to head in met1. Both schematics are unchanged, because LVS drops the shorted dummies and merges the
series units and the parallel devices.

The cells' sizes from the GDS, with the area as the sign-off gives it, are given in the table below.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| retreg_ref | 82.2 | 62.3 | 5121 |
| retreg_bias | 76.1 | 66.6 | 5063 |

Together they take about 10,200 um2 of the architecture's 150 x 150 um for the drawn core. The
bias's routing channels are sparse and can be packed tighter if the amplifier needs the room.

## 3. Rows on the extracted netlist

Each configuration has one row on its block alone. The figures below are from
`signoff run signoff/retreg_ref.toml` and `signoff run signoff/retreg_bias.toml` (extracted
netlists, every corner). The schematic figures are from `signoff sim ... --schematic` at each
corner.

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
| unit P mirror, beside iu | 245.8 nA | 190.4 nA | 336.3 nA |

Both configurations end SIGNOFF PASS with zero DRC errors and an LVS match. The planted fault
divider_via_missing (tests/faults/ref_divider_via.patch) is caught by lvs in the run of
signoff/retreg_ref.toml. The CPU time of the whole runs (user plus system, signoff and its tools) is
given in the table below.

| configuration | CPU | wall |
|---|---|---|
| signoff/retreg_ref.toml (with its fault) | 10.9 s | 7.2 s |
| signoff/retreg_bias.toml | 6.6 s | 4.3 s |

## 4. Design failures

### 4.1 A pfet gate contact too close to its diffusion

The first unit put the gate's licon 0.19 um from the diffusion, as in an nfet, and Magic's full
rules refused the pfet unit (licon.9 with psdm.5a, 0.235 um to p-diffusion, 4 places in t_plv, units
configuration). The gate licon now sits 0.235 um from the diffusion in every unit.

### 4.2 Diffusion too far from a tap

The bias's rows B and C had one tap each, at one end, and Magic found 29 n-diffusion and 19
p-diffusion places more than 15 um from a tap (LU.2, LU.3, signoff/retreg_bias.toml --only drc).
Taps were added within rows B and C. The reference's 40 um tall units then failed LU.2 in 24 places
with taps only above and below row 1, so tap columns were added at both ends of row 1. Drawn
overlapping the tap strips, these columns put licons too close (licon.1, licon.2) and left li and
met1 slivers (li.3, met1.2). They now abut the strips and are joined by one li and one met1
rectangle each.

### 4.3 Fingers in another model bin moved VREF

With XA and XB drawn as 4 fingers of 10 um and the native as 2 of 6 um, the extracted VREF was
0.43876 V and the reference current 0.832 nA at tt_1v80_27c, against 0.44763 V and 0.679 nA on the
schematic (ref_vref, `signoff sim`, tt). nfet_g5v0d10v5's model is binned by W, and 10 um fingers
fall in the 10 to 15 um bin where the schematic's 40 um devices use the 20 to 100 um one. Each unit
is now one finger at the schematic's width, and the extracted figures equal the schematic's to the
fifth digit.

## 5. Not run

No antenna check is run by the sign-off on these cells, and density rules are not run (both noted by
signoff). Mismatch is not simulated in either configuration. The extracted netlists carry wiring
capacitance only (parasitics "c").
