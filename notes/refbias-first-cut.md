# retreg_ref and retreg_bias: first cut, failures met

Schematic only, no layout. Every figure names the scratch deck and corner that made it; the decks
are plain ngspice decks outside the repository that include the corner headers of the sign-off and
the two block files. Default ngspice options of the sign-off (gmin 1e-12) unless said.

## retreg_ref

**A 2T cell could not reach 0.40 V with a usable drift or current.** Seok's cell (native gate at
VSS, source VREF, thick-oxide diode below) with the second thick-oxide device in series (longer L)
reached about 0.40 V at tt only with weak, long thick-oxide devices: 0.399 V, 8.2% drift over 0 to 70 C,
43 pA (size scan, tt). In parallel it stayed below 0.36 V. Cause: at the kit's thresholds the cell's
own voltage is about 0.30 V where it is flat in temperature; more VREF comes only from the PTAT
term ln(S_native/S_thick), which brings drift and starves the current. In this cell the two kinds
behave as if their thresholds were about 0.6 V apart (twice the flat point), not 0.93 V.
Fix: the second thick-oxide device is a diode (XB) under the 2T cell, whose local ground it lifts:
the native's gate goes to that node (mid), so VREF = V2T + VGS(XB). PTAT 2T plus CTAT diode:
0.4476 V at tt, 4.2 mV (0.95%) over 0 to 70 C (ref_temp.sp, tt_1v80_27c).

**The native's threshold steps at its bin edge.** Scanning the native's L: VREF 0.386 V at
L = 0.599 um and 0.329 V at L = 0.600 um (same W), and below 0.6 um it falls by about 1 mV per nm
of L. Cause: the model's L < 0.6 um bin. Fix: native at L = 0.9 um, well inside the 0.6 to 0.908 um
bin; no design point rests on the short bin.

**l=0.908 failed to load.** With the sign-off's ngspice settings a literal `l=0.908` on
nfet_03v3_nvt stops with "could not find a valid modelname" (`l={0.908}` loads). Fix: l=0.9.

**The reference current is far below the plan's "few nA at tt".** 0.68 nA at tt, 16.3 nA at
ff_1v98_70c (limit of the budget 30 nA), 46 pA at ss_1v62_0c (ref_dc.sp at each corner). Cause:
in subthreshold each device sits ~0.3 V under its threshold; more current needs all devices wider
together, and ff 70 C then runs into the 30 nA cap first. Kept: current scaled to about half the
ff cap. Consequence: VREF from 0 V into the 5 pF hold settles to 1% in 9.3 ms, 0.5% in 11.7 ms,
0.1% in 17.4 ms at ss_1v62_0c, with VDD already up or ramped in 10 us (ref_settle.sp, ss); 0.70 ms
to 0.5% at tt. T_POR (design review R7) has to cover the ss figure.

**VREF follows VDD.** Line sensitivity 19.2 mV/V at tt (0.4440 to 0.4509 V over 1.62 to 1.98 V),
18.0 at ss, 21.4 at ff (ref_dc.sp): the native's DIBL at L = 0.9 um, the longest the models allow;
with one native there is no cascode. Into the 5 pF hold, VDD to VREF is -34.4 dB at 1 Hz and
-49.5 dB at 10 kHz at tt, -68.9 dB at ss, but only -35.7 dB at 10 kHz at ff_1v98_70c, where the
larger current moves the VREF pole up (ref_psrr.sp). Through 1/beta = 2.24 (+7 dB) the reference
path alone leaves about 28.7 dB at VOUT at 10 kHz at ff: this would fail the PSRR row at ff.
Not fixed here (the hold capacitor is in ss): a 20 pF hold gives -42.9 dB at 10 kHz at ff
(ref_psrr.sp variant, ff); halving the reference current gains about 3 dB.

**The divider's op and noise.** The op is right: taps rt10 and rb8 within 0.02 mV of the linear
values at every corner, divider current 200 nA at tt (ref_dc.sp). But a `.noise` run gives
5.4 nV/rtHz at FB where the 1.24 Mohm Thevenin resistance makes 143 nV/rtHz (an ideal-resistor
divider gives 143): the kit's res_xhigh_po body is a voltage-dependent resistor and is noiseless
in ngspice; only its heads make noise (ref_divnoise.sp, tt). Any noise figure through the divider
is missing that noise.

**gmin moves VREF at picoamperes.** gmin 1e-15 instead of 1e-12: VREF +0.2 mV at tt 27 C,
+1.2 mV at 0 C (ref_line_temp.sp, tt). The figures here use the default.

Measured (the block as committed):

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | deck |
|---|---|---|---|---|
| VREF (V) | 0.4476 | 0.4349 | 0.4581 | ref_dc.sp |
| mid, the state node (V) | 0.1631 | 0.1575 | 0.1656 | ref_dc.sp |
| reference current | 0.68 nA | 46 pA | 16.3 nA | ref_dc.sp |
| beta (FB/VOUT) | 0.447434 | 0.447434 | 0.447434 | ref_dc.sp |
| VOUT at FB = VREF (V) | 1.0004 | 0.9719 | 1.0238 | ref_dc.sp |
| sigma VREF, 10 seeds | 1.13 mV (1.25 mV over seeds 11 to 50) | | | ref_mc.sh |
| sigma beta, 10 seeds | 0.21% (0.18% over seeds 11 to 50; estimate 0.155%) | | | ref_mc.sh |

## retreg_bias

**Cascodes biased from the block's own outputs gave wrong DC states.** The first core had its PMOS
cascoded by VBPC and the VBN diode fed through a VBPC cascode, with VBPC made from VBN. With a
further NMOS cascode at VBNC on the K side, the op at tt and ss (static start-up) found states in
which the cascodes set the current: VBP 0.04 to 0.1 V, VBNC 1.57 V, IU 3 to 16 nA at 1.62 V
(bias_dc.sp and a single op, tt and ss); an ideal-resistor copy gave the same states, so it was not
the resistor's false op. Cause: every output that biases the core closes another loop, each with
its own wrong state, and the start-up watched only one of them.
Fix: one loop only, the uncascoded core; VBNC (from VBP), VBN (from VBP and VBNC) and VBPC (from VBN)
are feed-forward. The op then lands in the running state from nodesets in the zero state and in
the cascode-limited state, at all three corners, and the VDD sweeps are monotonic.

**A start-up that watched its own action.** A one-shot start-up (node precharged while EN was low,
discharged once VBN rose) has no static answer in DC: a VDD sweep at ss fell into zero current at
1.84 V (bias_dc.sp, ss), and it would never restart a loop that collapsed with EN high. A static
one that sensed "VBPC low" while itself pulling VBPC and VBP down switched off 0.1 us after EN,
on its own action, and the loop then relied on its own slow growth (IU within 2% only 4.3 us
after EN, bias_tran.sp, tt). Fix: sd is an
inverter of VBP made of a small PMOS mirror and a thick-oxide NMOS whose source sits on the core's
NMOS gate g1 (off once the core runs, VGS = VBP - g1 is 0 to 0.45 V); its inverse su injects from
VDD into g1 through an EN-gated pair. In steady state the injection is 1.6e-21 A at tt,
8e-19 A at ff, and the sense NMOS 0.2 fA at tt, 23 pA at ff (bias_tran.sp).

**VBN overshot at start-up.** VBN rose to 1.7 V (the N mirror ran at 3.6 IU for 2 us) while VBNC,
charged by IU/4, was still low and held the VBN diode's cascode off. Fix: XNC3B, a cascode-size
device with its gate on VBN beside that cascode; it holds VBN while VBNC rises and carries about
0.2% of IU once it is up.

**Trapezoidal ringing in the probe currents.** The probe currents alternated by +-8% from one
step to the next in steady state. Fix: method=gear in the transient bench.

Measured (the block as committed; unit mirrors cascoded, N into VDD, P into 0.8 V):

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

The transient's output loads are stand-ins for the other blocks' mirror gates: VBP 0.5 pF, VBN 0.3 pF,
VBPC and VBNC 0.1 pF. With 0.5 pF on every output the P mirror took 14 us after EN at tt.

Open, not fixed in this cut: the P mirrors get about 2% less than the N mirrors (the core's P diode
works at Vsd 1.1 V, the mirrors at 0.22 V); IU rises 3.6% over VDD 1.62 to 1.98 V (the uncascoded
core); the unit drains sit at 0.196 V at ss and 0.251 to 0.255 V at ff, just outside 0.2 to 0.25 V.
