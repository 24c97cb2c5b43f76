# Reference and bias, first cut

retreg_ref and retreg_bias were first designed as schematics only, with no layout. Every figure
names the scratch deck and corner that made it. The decks are plain ngspice decks outside the
repository that include the corner headers of the sign-off and the two block files. They use the
sign-off's default ngspice options (gmin 1e-12) unless said.

## 1. retreg_ref

### 1.1 Figures

The block as committed gave the figures in the table below.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | deck |
|---|---|---|---|---|
| VREF (V) | 0.4476 | 0.4349 | 0.4581 | ref_dc.sp |
| mid, the state node (V) | 0.1631 | 0.1575 | 0.1656 | ref_dc.sp |
| reference current | 0.68 nA | 46 pA | 16.3 nA | ref_dc.sp |
| beta (FB/VOUT) | 0.447434 | 0.447434 | 0.447434 | ref_dc.sp |
| VOUT at FB = VREF (V) | 1.0004 | 0.9719 | 1.0238 | ref_dc.sp |
| sigma VREF, 10 seeds | 1.13 mV (1.25 mV over seeds 11 to 50) | | | ref_mc.sh |
| sigma beta, 10 seeds | 0.21% (0.18% over seeds 11 to 50, estimate 0.155%) | | | ref_mc.sh |

### 1.2 Reference cell

A 2T cell could not reach 0.40 V with a usable drift or current. Seok's cell (native gate at VSS,
source VREF, thick-oxide diode below) with the second thick-oxide device in series (longer L)
reached about 0.40 V at tt only with weak, long thick-oxide devices. It gave 0.399 V, 8.2% drift
over 0 to 70 C and 43 pA (size scan, tt). In parallel it stayed below 0.36 V. At the kit's
thresholds the cell's own voltage is about 0.30 V where it is flat in temperature. More VREF comes
only from the PTAT term ln(S_native/S_thick), which brings drift and starves the current. In this
cell the two kinds behave as if their thresholds were about 0.6 V apart (twice the flat point), not
0.93 V.

The second thick-oxide device is therefore a diode (XB) under the 2T cell, whose local ground it
lifts. The native's gate goes to that node (mid), so VREF = V2T + VGS(XB), a PTAT 2T cell over a
CTAT diode. It gives 0.4476 V at tt and 4.2 mV (0.95%) over 0 to 70 C (ref_temp.sp, tt_1v80_27c).

### 1.3 Native length

The native's threshold steps at its bin edge. A scan of the native's L at the same W gave VREF 0.386
V at L = 0.599 um and 0.329 V at L = 0.600 um, and below 0.6 um VREF falls by about 1 mV per nm of
L. The step is the model's L < 0.6 um bin. The native is at L = 0.9 um, well inside the 0.6 to 0.908
um bin, so no design point rests on the short bin.

With the sign-off's ngspice settings a literal `l=0.908` on nfet_03v3_nvt stops with "could not find
a valid modelname", while `l={0.908}` loads. The native therefore uses l=0.9.

### 1.4 Reference current

The reference current is far below the architecture's "few nA at tt". It is 0.68 nA at tt, 16.3 nA
at ff_1v98_70c against the budget's limit of 30 nA, and 46 pA at ss_1v62_0c (ref_dc.sp at each
corner). In subthreshold each device sits about 0.3 V under its threshold. More current needs all
devices wider together, and ff at 70 C then runs into the 30 nA cap first. The current is kept at
about half the ff cap.

As a consequence VREF settles slowly from 0 V into the 5 pF hold, as the table below gives
(ref_settle.sp). The ss figures hold with VDD already up or ramped in 10 us. T_POR (design review
R7) has to cover the ss figure.

| settled within | ss_1v62_0c | tt_1v80_27c |
|---|---|---|
| 1% | 9.3 ms | |
| 0.5% | 11.7 ms | 0.70 ms |
| 0.1% | 17.4 ms | |

### 1.5 Supply rejection

VREF follows VDD. The line sensitivity is 19.2 mV/V at tt (0.4440 to 0.4509 V over 1.62 to 1.98 V),
18.0 at ss and 21.4 at ff (ref_dc.sp). It comes from the native's DIBL at L = 0.9 um, the longest
the models allow, and with one native there is no cascode.

Into the 5 pF hold, VDD reaches VREF at -34.4 dB at 1 Hz and -49.5 dB at 10 kHz at tt, and at -68.9
dB at ss. At ff_1v98_70c it is only -35.7 dB at 10 kHz, because the larger current moves the VREF
pole up (ref_psrr.sp). Through 1/beta = 2.24 (+7 dB) the reference path alone leaves about 28.7 dB
at VOUT at 10 kHz at ff, which would fail the PSRR row at ff. It is not fixed in this block, because
the hold capacitor is in retreg_ss. A 20 pF hold gives -42.9 dB at 10 kHz at ff (ref_psrr.sp
variant, ff), and halving the reference current gains about 3 dB.

### 1.6 Divider

The divider's operating point is right. The taps rt10 and rb8 lie within 0.02 mV of the linear
values at every corner, and the divider current is 200 nA at tt (ref_dc.sp).

A `.noise` run, though, gives 5.4 nV/rtHz at FB, where the 1.24 Mohm Thevenin resistance makes 143
nV/rtHz and an ideal-resistor divider gives 143. The kit's res_xhigh_po body is a voltage-dependent
resistor and is noiseless in ngspice, and only its heads make noise (ref_divnoise.sp, tt). Any noise
figure through the divider is missing that noise.

### 1.7 gmin

gmin moves VREF at picoamperes. With gmin 1e-15 instead of 1e-12, VREF rises by 0.2 mV at tt 27 C
and by 1.2 mV at 0 C (ref_line_temp.sp, tt). The figures here use the default.

## 2. retreg_bias

### 2.1 Figures

The block as committed gave the figures in the table below. The unit mirrors are cascoded, with the
N unit into VDD and the P unit into 0.8 V.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | deck |
|---|---|---|---|---|
| IU, unit N mirror (nA) | 250.7 | 194.2 | 343.0 | bias_dc.sp |
| IU, unit P mirror (nA) | 245.8 | 190.4 | 336.3 | bias_dc.sp |
| IU N over VDD 1.62..1.98 (nA) | 246.2..255.1 | 194.2..202.0 | 332.6..343.0 | bias_dc.sp |
| IU P over VDD 1.62..1.98 (nA) | 241.7..249.7 | 190.4..197.5 | 326.8..336.3 | bias_dc.sp |
| unit N drain / unit P Vsd (V) | 0.218 / 0.224 | 0.196 / 0.203 | 0.251 / 0.255 | bias_dc.sp |
| core resistor drop (mV), state | 47.0 | 42.0 | 54.6 | bias_dc.sp |
| block current, EN high (nA) | 874 | 679 | 1192 | bias_dc.sp |
| block current, EN low (pA) | 26 | 21 | 76 | bias_dc.sp |
| IU within 2% after EN rises, N / P (us) | 3.5 / 5.6 | 5.2 / 8.0 | 2.4 / 3.9 | bias_tran.sp |
| VBPC within 1% after EN (us) | 7.7 | 10.7 | 5.5 | bias_tran.sp |

The transient's output loads are stand-ins for the other blocks' mirror gates, 0.5 pF on VBP, 0.3 pF
on VBN and 0.1 pF on VBPC and VBNC. With 0.5 pF on every output the P mirror took 14 us after EN at
tt.

### 2.2 Cascodes biased from the block's own outputs

The first core had its PMOS cascoded by VBPC and the VBN diode fed through a VBPC cascode, with VBPC
made from VBN. With a further NMOS cascode at VBNC on the K side, the operating point at tt and ss
(static start-up) found states in which the cascodes set the current, with VBP at 0.04 to 0.1 V,
VBNC at 1.57 V and IU at 3 to 16 nA at 1.62 V (bias_dc.sp and a single operating point, tt and ss).
An ideal-resistor copy gave the same states, so it was not the resistor's false operating point.
Every output that biases the core closes another loop, each with its own wrong state, and the
start-up watched only one of them.

The core now has one loop only and no cascodes. VBNC (from VBP), VBN (from VBP and VBNC) and VBPC
(from VBN) are fed forward. The operating point then lands in the running state from nodesets in the
zero state and in the cascode-limited state at all three corners, and the VDD sweeps are monotonic.

### 2.3 Start-up sense

A one-shot start-up, with a node precharged while EN was low and discharged once VBN rose, has no
static answer in DC. A VDD sweep at ss fell into zero current at 1.84 V (bias_dc.sp, ss), and it
would never restart a loop that collapsed with EN high. A static start-up that sensed "VBPC low"
while itself pulling VBPC and VBP down switched off 0.1 us after EN, on its own action. The loop
then relied on its own slow growth, and IU came within 2% only 4.3 us after EN (bias_tran.sp, tt).

The start-up's sense sd is now an inverter of VBP, made of a small PMOS mirror and a thick-oxide
NMOS whose source sits on the core's NMOS gate g1. That NMOS is off once the core runs, with VGS =
VBP - g1 between 0 and 0.45 V. Its inverse su injects from VDD into g1 through an EN-gated pair. The
start-up's currents in steady state are given in the table below (bias_tran.sp).

| current in steady state | tt_1v80_27c | ff_1v98_70c |
|---|---|---|
| injection into g1 | 1.6e-21 A | 8e-19 A |
| sense NMOS | 0.2 fA | 23 pA |

### 2.4 VBN overshoot at start-up

VBN rose to 1.7 V, and the N mirror ran at 3.6 IU for 2 us, while VBNC, charged by IU/4, was still
low and held the VBN diode's cascode off. XNC3B, a cascode-size device with its gate on VBN beside
that cascode, now holds VBN while VBNC rises and carries about 0.2% of IU once it is up.

### 2.5 Trapezoidal ringing in the probe currents

The probe currents alternated by 8% either way from one step to the next in steady state. The
transient bench uses method=gear.

### 2.6 Open items

Three points are open and not fixed in this cut. The P mirrors get about 2% less than the N mirrors,
because the core's P diode works at Vsd 1.1 V and the mirrors at 0.22 V. IU rises 3.6% over VDD 1.62
to 1.98 V, from the uncascoded core. The unit drains sit at 0.196 V at ss and 0.251 to 0.255 V at
ff, just outside 0.2 to 0.25 V.
