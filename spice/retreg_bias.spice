*------------------------------------------------------------------------------
* retreg_bias.spice  beta-multiplier bias with start-up
*------------------------------------------------------------------------------
.subckt retreg_bias VDD VSS EN VBP VBPC VBN VBNC

* Unit P pfet_01v8 w=2 l=4 (cascode w=2 l=1) at VBP and VBPC, unit N nfet_01v8 w=1 l=4 (cascode
* w=1 l=1) at VBN and VBNC, each carrying IU = n VT ln4 / R, 250 nA at tt, -22% at ss_1v62_0c and
* +37% at ff_1v98_70c (scratch deck bias_dc.sp). EN low: VBP = VBPC = VDD, VBN = VBNC = VSS.
* One loop only (XP1 XP2 XN1 XN2 XR): VBNC, VBN and VBPC are fed forward from it, so the only wrong
* DC state is the core's zero state, which the start-up removes. A core with cascodes biased from
* VBPC and VBNC had extra DC states in which the cascodes set the current.
* local inverted enable; w=0.42 minimum, l=1 for low off-leakage at ff 70 C
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- core ---
* XP1, XP2: unit P (w=2 l=4), so the diode XP2's gate is VBP of a unit P at IU
XP1 g1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XN1: w=10 l=4 (W/L 2.5) is in weak inversion at IU (XR drops n VT ln4 = 47 mV at tt);
* W*L 40 um2: sigma Vth 0.54 mV, about 1.2% of IU through the 47 mV
XN1 g1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XN2a..d: four separate copies of XN1 (K = 4, each its own mismatch draw)
XN2a VBP g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2b VBP g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2c VBP g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2d VBP g1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XR: res_xhigh_po w=0.69 l=59.6, about 190 kohm: sets IU = 250 nA at tt
XR s2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=59.6
* --- VBN: a unit N diode through its cascode, so the unit's drain sits at ~0.22 V as in the mirrors ---
* XP3: unit P, IU into the diode
XP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XNC3: cascode geometry (w=1 l=1) at VBNC; VBN is taken at its drain
XNC3 VBN VBNC x4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XN3: unit N (w=1 l=4) whose gate is VBN
XN3 x4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XNC3B: w=1 l=1 with gate at VBN: holds VBN down while VBNC is still rising at start-up (without
* it VBN rose to 1.7 V and the N mirrors ran at 3.6 IU); in steady state its gate is ~0.2 V below
* XNC3's, so it carries ~0.2% of IU, into the same node
XNC3B VBN VBN x4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- VBNC generator: IU/4 into four cascode-geometry devices in series over XRN ---
* XP4a..d: four unit P in series (about one w=2 l=16), IU/4
XP4a y1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4b y2 VBP y1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4c y3 VBP y2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4d VBNC VBP y3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XG1..4: four w=1 l=1 in series (W/L 1/4 of the cascode) at IU/4: the cascode's current density,
* so their VGS is the cascode's VGS at IU
XG1 VBNC VBNC n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 n1 VBNC n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 n2 VBNC n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 n3 VBNC rn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XRN: w=0.35 l=452, about 3.4 Mohm: IU/4 * XRN = 0.214 V at tt = the unit N's drain voltage; a
* ratio to XR, so it tracks VT (0.196 V at ss 0 C, 0.251 V at ff 70 C); w=0.35 for area only
XRN rn VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=452
* --- VBPC generator: XRP, then four cascode-geometry P in series, IU/4 sunk by four unit N ---
* XRP: w=0.35 l=523, about 3.9 Mohm: 0.22 V at tt below VDD for the unit P's drain
XRP VDD rp VSS sky130_fd_pr__res_xhigh_po w=0.35 l=523
* XQ1..4: four w=2 l=1 in series at IU/4: the P cascode's current density, so its VSG at IU
XQ1 q1 VBPC rp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2 q2 VBPC q1 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ3 q3 VBPC q2 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ4 VBPC VBPC q3 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XK1..4: four unit N in series (about one w=1 l=16), IU/4
XK1 VBPC VBN k1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 k1 VBN k2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 k2 VBN k3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 k3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- start-up: static, no current once the core runs ---
* sd is an inverter of VBP: high (core running) when VBP is low. XSP w=0.42 l=4 pulls up like a
* small mirror of the core; XSD (thick oxide, Vth ~0.8 V, w=0.42 l=4) has its source on g1, so
* with the core running its VGS = VBP - g1 is 0 to 0.45 V and it is off; in the zero state
* (VBP near VDD, g1 = 0) it is on and holds sd low
XSP sd VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD sd VBP g1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* su = not sd; minimum devices, l=1
XIP2 su sd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 su sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XS5 (gate EN) and XS7 (gate su) in series inject from VDD into g1 while the core is off; XS5
* keeps the path open while EN is low (then su is high); minimum width, l=1
XS5 VDD EN sy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7 sy su g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- EN low forces the outputs to the rails and the core off; minimum switches (gates only) ---
XE1 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3 VBN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4 VBNC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5 g1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retreg_bias
