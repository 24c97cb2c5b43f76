*------------------------------------------------------------------------------
* retreg_ea.spice  folded-cascode error amplifier
*------------------------------------------------------------------------------
.subckt retreg_ea VDD VSS EN INP INN OUT VBP VBPC VBN VBNC

* pfet_01v8 input pair (common mode about 0.45 V), NMOS folding sinks, PMOS cascode mirror load,
* OUT = VG. INP is the non-inverting input. Ratios are counted in unit instances of the bias
* interface (no m=); two units in series carry IU/2. Tail 4 IU, sinks 2.5 IU a side, folded branches
* IU/2 a side: 5 IU = 1.25 uA by count, 1.15 uA measured with the ideal stand-in bias (eapass
* scratch iq deck, tt_1v80_27c). Offset sigma 1.40 mV (30 fixed seeds, eapass scratch offset deck).
* Cc sits in retreg_pass. EN low opens every P source and N sink source by a switch, so the block
* draws leakage only, whatever VBP and VBN do, and OUT floats (pass pulls VG to VSS).

* local inverted enable; minimum-ish, l=0.5 for low leakage (static node)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable switches: one shared by all P sources (1.25 uA), one shared by both sinks (1.25 uA);
* w=4 l=0.5 gives about 1 kohm, about 1 mV of drop, common to both sides so it adds no offset
XSWP vdda enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWN vssa EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail: 4 P units = 4 IU; not cascoded: at ss_1v62_0c with INP = 0.45 V the pair's source sits
* 0.34 V below VDD (pair Vsg 0.83 V; eapass scratch saturation deck, ss_1v62_0c, 500 uA): room
* for one unit (0.23 V above its vdsat) and not for a cascode as well
XT1 s VBP vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 s VBP vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 s VBP vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 s VBP vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: w=120 l=0.5 nf=6, bulk to the common source (no body effect: lowest Vsg for the
* tail's headroom); wide for gm/I about 20 /V at 500 nA (moderate inversion: pfet_01v8 is far
* from weak inversion at these densities) and W*L = 60 um2 for sigma(Vth) about 0.76 mV each
XPP a INP s s sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=1.74 ps=42.32
XPN b INN s s sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=1.74 ps=42.32

* folding sinks, 2.5 IU a side (IU/2 more than the pair's 2 IU) = 5 strings of two series N units
* (IU/2 a string); 10 units a side (40 um2) for the sinks' share of the input offset,
* sigma(Vth) * gm_sink/gm_pair; the small branch current keeps gm_sink/gm_pair near 1
XSA1 a VBN sa1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA1B sa1 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 a VBN sa2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2B sa2 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3 a VBN sa3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3B sa3 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4 a VBN sa4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4B sa4 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA5 a VBN sa5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA5B sa5 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 b VBN sb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1B sb1 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 b VBN sb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2B sb2 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3 b VBN sb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3B sb3 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 b VBN sb4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4B sb4 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB5 b VBN sb5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB5B sb5 VBN vssa VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N cascodes: two series cascode units a side (a w=1 l=2 at IU/2 has the unit's current density),
* so VBNC holds a and b at the interface's 0.2 to 0.25 V with the branch current IU/2
XCNA x VBNC cna VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNA2 cna VBNC a VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNB OUT VBNC cnb VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNB2 cnb VBNC b VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P cascodes: two series cascode units a side at IU/2 (same density as one unit at IU): the
* mirror's drains sit about 0.22 V below VDD; the output cascode leaves saturation near
* OUT = VDD - 0.31 V, yet the loop still holds VOUT within 0.1 mV up to OUT = 1.375 V = VDD - 0.245 V
* (eapass scratch swing points, ss_1v62_0c, 1.2 mA load)
XCPA x VBPC cpa VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPA2 cpa VBPC pa VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPB OUT VBPC cpb VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPB2 cpb VBPC pb VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-voltage cascode mirror (gates on x, the diode side's cascode drain): a side is one string
* of two series P units, IU/2; its share of the offset is small (gm_mirror/gm_pair about 0.15)
XMA1 ma1 x vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1B pa x ma1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 mb1 x vdda VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1B pb x mb1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends retreg_ea
