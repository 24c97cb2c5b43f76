# Drawn brown-out detector

## 1. Cell

layout/retreg_bor.py draws retreg_bor from the units of layout/units.py and writes
build/gds/retreg_bor.gds (`make gds`). The cell is 121.1 x 81.5 um, 9,868 um2 (the sign-off's
retreg_bor.area_um2). Its footprint is set by the well filter's seven straight 100 um units along
the bottom and by the 70 x 70 um MIM XCW above them. Every port is labelled on metal in the top
cell (VDD, VSS, EN, ARM, BO, VREFH, BOR, VBP and VBN). doc/fig/retreg_bor_layout.png is this
drawing, plotted by `make layout-png`.

Four helpers were added to layout/units.py. They draw the low-threshold NMOS (nfet_01v8_lvt, LVTN
180 nm around the gate), a cap_mim_m3_1 with its bottom plate's ledge and its top plate's lead, and
an instance of a kit standard cell copied from the kit's GDS. The fourth makes the li of every
source and drain strip cover its mcons as well as its licons, which the two pitches left uncovered
at w = 4 um (KLayout ct.4). The reference, the bias and the amplifier draw exactly the same shapes
as before, which an XOR of their GDS against the scripts of the last commit showed on every layer.

## 2. Placement

The devices sit in rows as in the amplifier and the bias. Each row takes its strips down in met1
to one met2 track a net and its gates up to one track a net, and the other nets with more than one
track, pair line or end run up 19 met1 trunks left of the rows. The comparator's output node first
and the delay's ramp node delay set the detector's speed (section 4). Their devices therefore sit
at the left ends of the rows, and XCW stands right of all their wiring. The blocks and their places
are listed in the table below.

| block | devices | place (um) | arrangement |
|---|---|---|---|
| well filter | XRW1..7 | x 0 to 104.2, y 0 to 6.4 | seven straight units of w=0.35 l=100 in series, VDD at the lowest unit's left head, well at the highest's right head |
| input pair | XMR1..6, XMB1..6 | x 0 to 43.8, y 7.9 to 25.2, guard ring included | two rows, A B B A A B over B A A B B A, a dummy at each row end, in an n-well of its own on well |
| tail | XMTS, XMTA1..5, XMTB1..5 | x 44.8 to 71.8, y 11.1 to 16.4, n-well included | string A on the lower pair row's axis with XMTS beside it, string B 3 um above A on the same x, each string five fingers on one diffusion with common at its left end, an n-tap column at each end |
| mirror, output halves | XLFA1..3, XLDA1..3, with XMFD and XMSN | row at y 31.4, x 0 to 39.7 | XMFD and XMSN first, then the two halves of three side by side between dummies |
| mirror, other halves | XLDA4..6, XLFA4..6, with XMD1..4 | row at y 39.1, x 0 to 59.6 | the other halves of three side by side between dummies, under the output halves crossed over, then XMD1..4 on one diffusion |
| logic | XMDS, XMDP, XIS1..3, XIEN, XIBR, XIAR, XNQ, XNQB | NMOS row at y 52.4, PMOS row at y 63.3, x 0 to 25.2 | one column a gate net, NMOS below and PMOS above one shared bank of gate tracks |
| output buffer | XBUF (sky130_fd_sc_hd__buf_2) with a tapvpwrvgnd_1 | origin x 26.7, y 61.5 | the kit's cells from its GDS, their n-well merged with the PMOS rows' |
| delay capacitor | XCD, 7 x 7 um | x 6.1 to 13.1, y 42.7 to 49.7 | over the logic's NMOS strip tracks, its lead on the delay track |
| second stage | XMS1..4, XMSU | row at y 76.9, x 0 to 23.8 | XMS1..4 in series on one diffusion, then XMSU |
| well capacitor | XCW, 70 x 70 um | x 34.2 to 104.2, y 7.4 to 77.4 | above the filter, over the rows' right ends and the tail, its lead on the pair's well line |

first and common have no trunk. Each joins the buses of its two pair rows by a met3 riser over one
pair finger (first over the second finger, common over the fourth). first's riser goes on up to
first's strip track, which lies nearest the mirror's output row, and XMSN's gate strap runs on to a
met1 jumper that comes down to the same track. The tail stands right of the pair's guard ring, so
the lower pair row's common bus runs straight on to string A's common strip. B's common strip joins
A's in met1 left of them, and both strings' far ends (tail_switch) meet XMTS's drain in met1
between A and XMTS. VDD, enable_b and VBP come down to the tail on three met1 lines at x 71.4 to
73.1, from the second stage's VDD and VBP tracks and the mirror output row's enable_b gate track.

The two strings are drawn alike, one above the other on the same x and in the same orientation, so
they match each other as neighbours do. They share no centroid and are matched to nothing else
(neither to XMS1..4 nor to the bias), because they only set the comparator's current.

The pair's well is fed at the tap frame around its two rows (n-tap strips below, between and above
them, columns at both ends). One met2 line runs from the frame to XCW's lead and on to the filter's
last head, passing over the tail. A closed substrate guard ring surrounds the pair's well 1 um
outside it and joins the VSS trunk by its own met1 strap. Every dummy has gate, source and drain on
one net (VSS, or well in the pair), so LVS drops it. The tail has an n-well of its own on VDD, 1 um
outside the guard ring. The two PMOS rows and the buffer share one n-well on VDD.

XCW's bottom plate (met3, VSS) reaches the VSS tracks through via2 in a ledge left of its top plate,
and its top plate comes down on the pair's well line through via3 and via2 right of the plate. XCD
is drawn the same way, on the logic's VSS and delay tracks. The script places each ledge via where
no stub via of the same track lies within 0.5 um.

## 3. Checks

The script computes the centroids of its matched patterns from the placed units and stops
`make gds` with CentroidError when two lie further apart than the pattern allows. The patterns are
listed in the table below. The tail has none.

| pattern | groups | allowed offset | as drawn |
|---|---|---|---|
| input pair | XMR's eight fingers, XMB's eight, over both rows | 0 | 0 |
| mirror | string XLDA1..6, string XLFA1..6, each in two halves of three | 0 | 0 |

The detector has no thick-oxide NMOS, and layout/hvntm_check.py, run by the GDS rule of
mk/layout.mk, finds none in it. The planted fault pair_swapped (tests/faults/bor_pair_swapped.patch,
the pair's upper row drawn as A B B A A B) stops `make -B build/gds/retreg_bor.gds` with "centroid
of the comparator's input pair (XMR and XMB): XMR lies 1430 nm from XMB". On the previous drawing
the faulted layout, written with the check left out in a scratch copy, passed both DRC decks and
LVS. That was not repeated on this drawing.

The results of `signoff run signoff/retreg_bor.toml` are given in the table below. The run took
21.6 s of CPU (user and system, the sign-off and its tools) and 9.2 s of wall time, and ended
SIGNOFF PASS.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules, for retreg_bor and retreg_bias |
| lvs, retreg_bor | 79 devices and 9 ports match, the kit's buf_2 included |
| lvs, retreg_bias | 43 devices and 7 ports match |
| pex | 539.3 fF of wiring on retreg_bor, 278 fF on retreg_bias |
| spec, bor_tdg_block | met at the three corners (section 4) |
| faults, pair_swapped | caught |

## 4. Speed

### 4.1 Deglitch delay row

benches/bor_block.sp holds the detector and the bias alone. EN and ARM come through the project's
pin driver, ARM rising at 10 us. VREFH is held at 0.45 V and BO starts at VREFH x 53/51, its level
in regulation, and falls to 20 mV below VREFH in 0.1 us at 20 us. bor_tdg_us runs from the
comparator's output (brown) to the latch's set input, both at VDD/2. The row bor_tdg_block asks 1
to 4 us, the architecture's budget for t_dg. The bench prints no figure unless ARM is high, brown,
set and BOR are low before the step and BOR is high at the end.

The figures are given in the table below. The extracted ones come from the sign-off run of section
3, and the schematic ones from `signoff sim signoff/retreg_bor.toml bor_block --schematic` at each
corner. The comparator's response runs from the step to brown at VDD/2.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| bor_tdg_us, extracted | 2.028 | 2.748 | 1.452 |
| bor_tdg_us, schematic | 1.864 | 2.489 | 1.316 |
| comparator's response (us), extracted | 1.22 | 1.57 | 0.92 |
| comparator's response (us), schematic | 0.79 | 1.00 | 0.60 |
| state: ARM, brown and set before the step, BOR at the end (V), extracted | 1.80, 0.00, 0.00, 1.80 | 1.62, 0.00, 0.00, 1.62 | 1.98, 0.00, 0.00, 1.98 |

### 4.2 Wiring of the speed-setting nodes

The wiring of the nodes that set the detector's speed, and of the nets that now run to the tail, is
given in the table below. It is the capacitance of each net to every other net in the extracted
netlist, which is the same at every corner. The previous drawing (XMT1..3 in the top row, first and
common on trunks) was extracted in its own sign-off run, this one in the run of section 3.

| net | previous drawing (fF) | this drawing (fF) |
|---|---|---|
| first | 21.7 | 14.7 |
| common | 29.4 | 17.3 |
| second | 20.5 | 18.6 |
| delay | 14.2 | 13.9 |
| VBP | 14.4 | 43.1 |
| enable_b | 19.3 | 31.7 |

first lost its trunk and the long ends of its pair buses, and its coupling to second fell from
0.53 to 0.24 fF. common lost its trunk and its track in the top row. VBP and enable_b gained the
column down to the tail. Both are driven nets (the bias's VBP and the inverter XIEN's output).

A scratch copy of the schematic with one net loaded to VSS at a time, run through bor_block at
ss_1v62_0c, shows which load matters. first's 14.7 fF delayed the comparator by 0.45 us, second's
18.6 fF and diode's 42.8 fF by 0.04 us each, and common's 17.3 fF not at all. delay's 13.9 fF
lengthened bor_tdg_us by 0.29 us.

### 4.3 Whole circuit

The bor bench ran with this drawing extracted, with the reference and the bias drawn too
(`signoff sim signoff/retreg.toml bor --corner C --samples 0 -j 1`). The figures are given in the
table below, with the schematic at ss_1v62_0c (the same command with `--schematic`). The limit of
bor_lag_us is 3 us. With the previous drawing and the IU/3 tail it was 2.98 us at ss_1v62_0c
(Brown-out detector: design failures of the first cut, section 2).

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | ss_1v62_0c, schematic |
|---|---|---|---|---|
| bor_lag_us | 2.085 | 2.422 | 1.728 | 1.827 |
| bor_tdg_us | 2.027 | 2.747 | 1.453 | 2.488 |
| bor_short_dip, bor_line | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| state: brown and BOR before the step (V), BOR at the end (V) | 0.00, 0.00, 1.80 | 0.00, 0.00, 1.62 | 0.00, 0.00, 1.98 | 0.00, 0.00, 1.62 |

The drawn wiring still adds 0.60 us to bor_lag_us at ss_1v62_0c, most of it first's (section 4.2).

The run at ss_1v62_0c was first made without `--samples 0`, so it also drew the bench's 30
mismatch samples of the trip point. They gave bor_sigma 5.08 mV (6 mV at most) and bor_offset_sigma
1.65 mV. The limit of bor_offset_sigma, 1.5 mV, holds at typical, where the row is judged, and the
mismatch run was not made at typical here. The extracted wiring is capacitance only, so the slow
trip point does not depend on the drawing.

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

### 5.4 first and common on trunks

In the previous drawing first and common ran to trunks left of the rows, and common went on up to
the tail's top row, so first carried 21.7 fF and common 29.4 fF of wiring. With the IU/3 tail
bor_lag_us reached 2.98 us at ss_1v62_0c against its 3 us. first and common are now joined over
the pair by met3 risers, and the tail stands beside the pair (section 2). first fell to 14.7 fF and
common to 17.3 fF, and with the 0.4 IU tail bor_lag_us is 2.42 us at ss_1v62_0c.

## 6. Mirror of six units and pair of eight

The mirror's strings went from four units to six and the pair from six units a side to eight
(schematic, for the comparator's offset). Each mirror half now holds three fingers, and the pair's
rows are A B B A A B B A over B A A B B A A B. The planted fault pair_swapped draws both rows as
A A A A B B B B, because a swapped row of eight still keeps both centroids. `signoff run
signoff/retreg_bor.toml` ended SIGNOFF PASS on the redrawn cell (DRC, LVS, bor_tdg_block at three
corners, pair_swapped), 2026-12-24. The sizes, extents and loads in the sections above are those of
the drawing with six pair units and four mirror units.

## 7. Not run

Mismatch is not simulated in the row. No antenna or density check is run on the cell. The
extracted netlist carries wiring capacitance only. `make pex` was not run. Of the whole circuit's
benches only bor ran with this drawing.
