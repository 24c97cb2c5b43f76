*------------------------------------------------------------------------------
* retreg_ss.spice  soft-start ramp, comparator, handoff latch, mux
*------------------------------------------------------------------------------
.subckt retreg_ss VDD VSS EN RAMP_RST CLR VREF VSET HANDOFF VREFH VBP VBN

* EN low: ramp current and comparator off, latch kept. CLR high clears the latch and wins over a set.
* Capacitors marked "wire" are estimated wire loads.

* ---- local enable inverter (1.8 V logic on VDD)
XIEN ENB EN VDD VSS retreg_ss_inv

* ---- ramp current: 12 P units in series, gates at VBP, about IU/12 = 21 nA (stack behaves as one
* device of L = 48 um); a PMOS switch (gate ENB) on top cuts it while EN is low.
XMRS RS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 R1 VBP RS VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 R2 VBP R1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 R3 VBP R2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 R4 VBP R3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5 R5 VBP R4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6 R6 VBP R5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7 R7 VBP R6 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR8 R8 VBP R7 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR9 R9 VBP R8 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR10 R10 VBP R9 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR11 R11 VBP R10 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR12 RAMP VBP R11 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp capacitor: 4 pF (2 fF/um2, 45 x 45 um); 4 pF * 0.45 V / 21 nA = about 86 us to VREF at tt,
* slow enough that the amplifier follows without slewing (architecture, slew and ramp).
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1
* reset switch: holds the ramp at VSS while RAMP_RST is high; minimum width, l=0.5 for low leakage.
XMRST RAMP RAMP_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- comparator: pfet_01v8 pair (tail = one P unit, IU), NMOS mirror load.
* The mirror's diode is on the VREF side, so the node that swings (CO) hangs on the ramp's device, and
* VREF sees only the diode node's small move through its device's Cgd (kick-back).
XMCT CT VBP CS VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS CS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair w=4 l=2: sigma(Vth) = 5.9/sqrt(8) = 2.1 mV a device; the offset only moves the handoff
* instant (a step on VSET of offset plus slope times delay, budget 4.5 mV).
XMCR CD VREFH CT VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP CO RAMP CT VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load w=1 l=4: matched to the N unit for a quiet, well-defined operating point.
XMCL1 CD CD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL2 CO CD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CO is high while the ramp is below VREF. Second stage: NMOS (gate CO) against one P unit.
* C2 is high once the ramp is above VREF.
XMC2P C2 VBP C2S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2S C2S ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N C2 CO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN low holds C2 (and so the latch's set input) low, and CO low (no floating gate).
XMC2D C2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCOD CO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire: estimated routing on the comparator's output nodes
CWCO CO VSS 5f
CWC2 C2 VSS 5f

* ---- HANDOFF latch: NOR SR latch, reset (CLR) dominant. SET = C2 squared up by two inverters.
XIS1 C2B C2 VDD VSS retreg_ss_inv
XIS2 SET C2B VDD VSS retreg_ss_inv
XNQ HANDOFF CLR QB VDD VSS retreg_ss_nor2
XNQB QB SET HANDOFF VDD VSS retreg_ss_nor2

* ---- break-before-make control: SREF (VREF switch) and SRAMP (ramp switch) never high together.
* Each NOR takes the other's output through two slow inverters (l=1), so one switch opens before the
* other closes.
XIH HB HANDOFF VDD VSS retreg_ss_inv
XNR SRAMP HANDOFF DREF VDD VSS retreg_ss_nor2
XNF SREF HB DRAMP VDD VSS retreg_ss_nor2
XDR1 DREF1 SREF VDD VSS retreg_ss_invslow
XDR2 DREF DREF1 VDD VSS retreg_ss_invslow
XDA1 DRAMP1 SRAMP VDD VSS retreg_ss_invslow
XDA2 DRAMP DRAMP1 VDD VSS retreg_ss_invslow
XISR SREFB SREF VDD VSS retreg_ss_inv

* ---- mux: NMOS switches (the nodes are 0 to 0.5 V, where a PMOS would be off), minimum length.
XMSR VSET SRAMP RAMP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSV VSET SREF VREFH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* dummy half switch on the VREF side (drain and source shorted, driven by the complement): it takes
* back the half of the channel charge that the VREF switch gives VREF as it opens.
XMDV VREFH SREFB VREFH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- VREF hold: 20 pF (100 x 100 um). It takes the kicks of the comparator and the mux, and it
* is the reference's supply filter: the reference alone passes VDD to VREF at -35.7 dB at 10 kHz
* into 5 pF at ff_1v98_70c (too little for the PSRR row through 1/beta); 20 pF gives -42.9 dB
* (notes/refbias-first-cut.md).
XCH VREFH VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=1
* supply filter: 7 units w=0.35 l=100 in series between the reference and the hold, 4.4 to
* 5.9 Mohm over the corners (AC at the VREF pin, model bench).
* At sf_1v62_70c the reference runs at 41 nA, its output resistance falls near 1 Mohm, and VREF
* followed VDD at -35.7 dB at 10 kHz, which left psrr_10k at 30.5 dB (crossings run). With the
* filter VSET follows at -50 dB and psrr_10k is 45.2 dB there. Only gates and the hold load VREFH.
XRF1 VREF rf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF2 rf1 rf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF3 rf2 rf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF4 rf3 rf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF5 rf4 rf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF6 rf5 rf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRF7 rf6 VREFS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100

* ---- hold precharge. Through the filter the reference charges the hold in milliseconds (tens of
* milliseconds at ss_1v62_0c), so after a first power-up the hold is still low at the first wake.
* In RAMP the filter is opened at the hold and a buffer copies VREF onto the hold, and the reference,
* no longer loaded by the hold, settles on about 0.5 pF. The buffer turns on in BIAS with the filter
* closed and its output open, because its pair takes charge from VREF as its tail turns on and the
* hold, not VREF alone, must absorb it. The charge returns at handoff, with the filter closed again,
* as a step of 1 to 2 mV on the hold.
XIPR PRE ENB HANDOFF VDD VSS retreg_ss_nor2
XIPB PREB PRE VDD VSS retreg_ss_inv
XIDR DRV PREB RAMP_RST VDD VSS retreg_ss_nor2
XIDB DRVB DRV VDD VSS retreg_ss_inv
* filter switch at the hold's end, so that the filter's resistors never float; a dummy half switch
* on the filter's side takes back the channel charge that would reach VREF as it opens
XMSF VREFS DRVB VREFH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDF VREFS DRV VREFS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer: pfet_01v8 pair in unity gain, NMOS mirror load, tail one P unit (IU). The hold is near
* VREF when the output closes, so the buffer only follows the reference's own settling.
XMBS BS PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBT BT VBP BS VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair w=8 l=8: sigma(Vth) 0.74 mV a device. The offset stays on the hold after handoff and heals
* through the filter in milliseconds.
XMB1 BD VREF BT VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 BO BO BT VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror w=4 l=16, low threshold: its diode sits near VREF, so both sides see about the same drain
* voltage, which halves the systematic offset (1.25 to 0.63 mV at ss_1v62_0c, scratch runs)
XMBL1 BD BD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBL2 BO BD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off: the mirror's gate to VSS
XMBD BD PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output load while the output is open (0.5 pF, 16 x 16 um), for a dominant pole at BO
XCBO BO VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
* output switch onto the hold, NMOS and PMOS for the whole range from 0 V
XMON BO DRV VREFH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOP BO DRVB VREFH VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire: estimated routing on VSET (to the amplifier) and on the ramp node
CWVS VSET VSS 10f
CWRA RAMP VSS 10f
CWVR VREF VSS 10f
CWBT BT VSS 5f
CWBD BD VSS 5f
.ends retreg_ss

* Minimum inverter for the block's local logic: nfet w=0.42, pfet w=0.84, l=0.15.
.subckt retreg_ss_inv Y A VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_ss_inv

* Slow inverter for the non-overlap delay: l=1 gives a few ns a stage.
.subckt retreg_ss_invslow Y A VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_ss_invslow

* Two-input NOR: series PMOS at w=1.68 to match the single NMOS.
.subckt retreg_ss_nor2 Y A B VDD VSS
XMPA N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB Y B N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_ss_nor2
