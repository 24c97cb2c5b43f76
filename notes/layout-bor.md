# Drawn brown-out detector

## 1. Cell

layout/retreg_bor.py draws retreg_bor from the units of layout/units.py and writes
build/gds/retreg_bor.gds (`make gds`). The cell is 122.5 x 84.7 um, 10,374 um2 (the sign-off's
retreg_bor.area_um2). Its footprint is set by the well filter's seven straight 100 um units along
the bottom and by the 70 x 70 um MIM XCW above them. Every port is labelled on metal in the top
cell (VDD, VSS, EN, ARM, BO, VREFH, BOR, VBP and VBN).

Four helpers were added to layout/units.py. They draw the low-threshold NMOS (nfet_01v8_lvt, LVTN
180 nm around the gate), a cap_mim_m3_1 with its bottom plate's ledge and its top plate's lead, and
an instance of a kit standard cell copied from the kit's GDS. The fourth makes the li of every
source and drain strip cover its mcons as well as its licons, which the two pitches left uncovered
at w = 4 um (KLayout ct.4). The reference, the bias and the amplifier draw exactly the same shapes
as before, which an XOR of their GDS against the scripts of the last commit showed on every layer.

## 2. Placement

The devices sit in rows as in the amplifier and the bias. Each row takes its strips down in met1
to one met2 track a net and its gates up to one track a net, and every net with more than one
track, pair line or end runs up one of 21 met1 trunks left of the rows. The comparator's output
node first and the delay's ramp node delay set the detector's speed (section 4). Their devices
therefore sit at the left ends of the rows, next to their trunks, and XCW stands right of all their
wiring. The blocks and their places are listed in the table below.

| block | devices | place (um) | arrangement |
|---|---|---|---|
| well filter | XRW1..7 | x 0 to 104.2, y 0 to 6.4 | seven straight units of w=0.35 l=100 in series, VDD at the lowest unit's left head, well at the highest's right head |
| input pair | XMR1..6, XMB1..6 | x 0 to 43.8, y 7.9 to 25.2, guard ring included | two rows, A B B A A B over B A A B B A, a dummy at each row end, in an n-well of its own on well |
| mirror, output halves | XLFA, XLFB, XLDA, XLDB, with XMFD and XMSN | row at y 31.4, x 0 to 39.7 | XMFD and XMSN first, then XLFA/B and XLDA/B side by side between dummies |
| mirror, other halves | XLDC, XLDD, XLFC, XLFD, with XMD1..4 | row at y 39.9, x 0 to 59.6 | XLDC/D and XLFC/D side by side between dummies, under the output halves crossed over, then XMD1..4 on one diffusion |
| logic | XMDS, XMDP, XIS1..3, XIEN, XIBR, XIAR, XNQ, XNQB | NMOS row at y 53.2, PMOS row at y 64.1, x 0 to 25.2 | one column a gate net, NMOS below and PMOS above one shared bank of gate tracks |
| output buffer | XBUF (sky130_fd_sc_hd__buf_2) with a tapvpwrvgnd_1 | origin x 26.7, y 62.3 | the kit's cells from its GDS, their n-well merged with the PMOS rows' |
| delay capacitor | XCD, 7 x 7 um | x 6.1 to 13.1, y 43.5 to 50.5 | over the logic's NMOS strip tracks, its lead on the delay track |
| tail and second stage | XMTS, XMT1..3, XMS1..4, XMSU | row at y 79.3, x 0 to 41.4 | series stacks of three and four on one diffusion each |
| well capacitor | XCW, 70 x 70 um | x 34.2 to 104.2, y 7.4 to 77.4 | above the filter, over the rows' right ends, its lead on the pair's well line |

The pair's well is fed at the tap frame around its two rows (n-tap strips below, between and above
them, columns at both ends). One met2 line runs from the frame to XCW's lead and on to the filter's
last head. A closed substrate guard ring surrounds the pair's well 1 um outside it and joins the VSS
trunk by its own met1 strap. Every dummy has gate, source and drain on one net (VSS, or well in the
pair), so LVS drops it. The two PMOS rows and the buffer share one n-well on VDD.

XCW's bottom plate (met3, VSS) reaches the VSS tracks through via2 in a ledge left of its top plate,
and its top plate comes down on the pair's well line through via3 and via2 right of the plate. XCD
is drawn the same way, on the logic's VSS and delay tracks. The script places each ledge via where
no stub via of the same track lies within 0.5 um.

## 3. Checks

The script computes the centroids of its matched patterns from the placed units and stops
`make gds` with CentroidError when two lie further apart than the pattern allows. The patterns are
listed in the table below.

| pattern | groups | allowed offset | as drawn |
|---|---|---|---|
| input pair | XMR's six fingers, XMB's six, over both rows | 0 | 0 |
| mirror | string XLD (XLDC/D and XLDA/B), string XLF (XLFC/D and XLFA/B) | 0 | 0 |

The detector has no thick-oxide NMOS, and layout/hvntm_check.py, run by the GDS rule of
mk/layout.mk, finds none in it. The planted fault pair_swapped (tests/faults/bor_pair_swapped.patch,
the pair's upper row drawn as A B B A A B) stops `make -B build/gds/retreg_bor.gds` with "centroid
of the comparator's input pair (XMR and XMB): XMR lies 1430 nm from XMB". The faulted layout,
written with the check left out in a scratch copy, passed both DRC decks and LVS against the
schematic without its wire loads (section 3).

The results of `signoff run signoff/retreg_bor.toml` are given in the table below. The run took
26.9 s of CPU (user and system, the sign-off and its tools) and 10.9 s of wall time.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules, for retreg_bor and retreg_bias |
| lvs, retreg_bias | 43 devices and 7 ports match |
| lvs, retreg_bor | fails: "the schematic holds ideal elements, which can't be drawn: CWBO, CWVR, CWCM, CWFI, CWSE and 2 more" |
| pex | 516.6 fF of wiring on retreg_bor, 278 fF on retreg_bias |
| spec, bor_tdg_block | met at the three corners (section 4) |
| faults, pair_swapped | caught |

The verdict is SIGNOFF FAIL on lvs alone. The schematic still carries the seven estimated wire
loads (CWBO, CWVR, CWCM, CWFI, CWSE, CWDL, CWFL), which a drawn block loses. A scratch copy of the
configuration under build/, whose schematic is spice/retreg_bor.spice without those seven lines,
ended SIGNOFF PASS with "72 devices and 9 ports match" and the same figures, the kit's buf_2
included. The kit cell's instance passes LVS as drawn.

## 4. Deglitch delay row

benches/bor_block.sp holds the detector and the bias alone. EN and ARM come through the project's
pin driver, ARM rising at 10 us. VREFH is held at 0.45 V and BO starts at VREFH x 53/51, its level
in regulation, and falls to 20 mV below VREFH in 0.1 us at 20 us. bor_tdg_us runs from the
comparator's output (brown) to the latch's set input, both at VDD/2. The row bor_tdg_block asks 1
to 4 us, the architecture's budget for t_dg. The bench prints no figure unless ARM is high, brown,
set and BOR are low before the step and BOR is high at the end.

The figures are given in the table below. The extracted ones come from the sign-off run of section
3, and the schematic ones (with the estimated wire loads) from
`signoff sim signoff/retreg_bor.toml bor_block --schematic` at each corner. The comparator's
response runs from the step to brown at VDD/2.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| bor_tdg_us, extracted | 2.037 | 2.761 | 1.466 |
| bor_tdg_us, schematic | 1.956 | 2.597 | 1.391 |
| comparator's response (us), extracted | 1.67 | 2.18 | 1.22 |
| comparator's response (us), schematic | 1.06 | 1.37 | 0.79 |
| state: ARM, brown and set before the step, BOR at the end (V), extracted | 1.80, 0.00, 0.00, 1.80 | 1.62, 0.00, 0.00, 1.62 | 1.98, 0.00, 0.00, 1.98 |

The drawn wiring on the speed-setting nodes is larger than the schematic's estimates, as the table
below shows (extracted at tt_1v80_27c, capacitance to every other net).

| net | estimated in the schematic | drawn |
|---|---|---|
| first | 5 fF | 21.7 fF |
| delay | 5 fF | 14.2 fF |
| BO | 20 fF | 25.8 fF |
| VREFH | 20 fF | 25.4 fF |
| common | 5 fF | 29.4 fF |
| second | 5 fF | 20.5 fF |

With the schematic's loads set to the drawn values, a scratch copy gave the extracted figures to
within 0.1 us, and first alone accounted for 0.45 us of the comparator's 0.61 us at tt_1v80_27c.
The bor bench's bor_lag_us (3 us at most) will carry this extra delay once the drawn detector is
simulated in the whole circuit. That was not run here.

## 5. Failures met

### 5.1 XCW's plate over long wires slowed the comparator and the delay

The first placement stacked the pair above the rows with XCW over the whole block, and took every
net to the trunks on met2 under XCW's bottom plate. Extracted at tt_1v80_27c, first carried 46 fF
and delay 42 fF of wiring, delay on a track that ran under XCW to XCD at the block's far right.
Against the schematic without its wire loads, the comparator responded 1.5 us later and bor_tdg_us
was 2.71 us instead of 1.86 us (bor_block). A schematic copy with the same loads added one net at a
time showed first and delay as the only nets that matter (1.2 us and 0.76 us). The comparator's
delay alone would have used up the 1.2 us of margin that the bor bench's bor_lag_us had on the
schematic at tt_1v80_27c. The pair now sits right above the filter, the mirror's output row next to
it, the delay's switches, XIS1 and XCD at the left end of the logic, and XCW right of all their
wiring. first fell to 21.7 fF and delay to 14.2 fF.

### 5.2 Via pads too close on met2

The ledge via2 of XCW sat 105 nm from a via1 pad of the VSS trunk and then 10 nm from a stub's via1
pad on the same VSS track (KLayout m2.2, Magic met2.2). The script now looks along each VSS track
for a place 0.5 um from every stub via.

### 5.3 Strip li short of its mcons

At w = 4 um the strip's mcons, on a 0.36 um pitch, reached 20 nm past the li drawn over its licons,
on a 0.34 um pitch (KLayout ct.4, 44 places in the pair). The strip's li now spans both.

## 6. Not run

Mismatch is not simulated in the row. No antenna or density check is run on the cell. The
extracted netlist carries wiring capacitance only. `make pex` stops at retreg_bor, because
signoff/retreg.toml gives it no layout ("retreg_bor has no layout: set it in [library] or its
[[cell]]", `signoff extract signoff/retreg.toml retreg_bor`), and the whole circuit's benches were
not run with the drawn detector.
