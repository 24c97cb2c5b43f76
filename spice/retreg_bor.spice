*------------------------------------------------------------------------------
* retreg_bor.spice  brown-out comparator, deglitch delay and flag
*------------------------------------------------------------------------------
.subckt retreg_bor VDD VSS EN ARM BO VREFH BOR VBP VBN

* Capacitors marked "wire" are estimated wire loads. Every PMOS is at least l=0.5: a pfet_01v8 of
* l=0.15 leaks about 20 nA a device at ff_1v98_70c with its gate off (0.24 nA at tt), four times
* the block's budget with EN low.

* ---- local enable inverter
XIEN enable_b EN VDD VSS retreg_bor_inv

* ---- first stage: pfet_01v8 pair, NMOS mirror load
* tail: switch, then four P units in series, about IU/4 (62 nA at tt)
XMTS tail_switch enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 tail1 VBP tail_switch VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail2 VBP tail1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail3 VBP tail2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 common VBP tail3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: six units w=4 l=4 a side (96 um2, sigma(Vth) 0.60 mV a side, 0.85 mV across the
* pair), weak inversion at IU/8 a side. Bulk on VDD, not on the common source: the source node
* swings by half a volt at each EN edge, and a bulk there would couple it into VREFH through the
* gate-to-bulk capacitance. The diode side is the VREFH side, so the node that swings (first) hangs
* on BO's devices.
XMR1 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 diode VREFH common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 first BO common VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load: three strings of four N units a side (W/L 3/16, 48 um2). Nearer strong inversion
* than the pair, so its gm is about 0.8 of the pair's and its share of the offset about 0.5 mV.
XLD1A diode diode ld1a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD1B ld1a diode ld1b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD1C ld1b diode ld1c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD1D ld1c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD2A diode diode ld2a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD2B ld2a diode ld2b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD2C ld2b diode ld2c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD2D ld2c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD3A diode diode ld3a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD3B ld3a diode ld3b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD3C ld3b diode ld3c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD3D ld3c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF1A first diode lf1a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF1B lf1a diode lf1b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF1C lf1b diode lf1c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF1D lf1c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF2A first diode lf2a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF2B lf2a diode lf2b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF2C lf2b diode lf2c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF2D lf2c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF3A first diode lf3a VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF3B lf3a diode lf3b VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF3C lf3b diode lf3c VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF3D lf3c diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first is high while BO is below VREFH. EN low pulls it to VSS (no floating gate).
XMFD first enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- second stage: NMOS (gate first) against four P units in series, about IU/4
* In regulation first sits near VSS, so this NMOS is off and the stage draws no current.
XMS1 second1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 second2 VBP second1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 second3 VBP second2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 second VBP second3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN second first VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN low holds second high, the no-brown-out level
XMSU second EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* comparator output brown: high while BO is below VREFH
XIBR brown second VDD VSS retreg_bor_inv

* ---- deglitch delay
* delay is held at VDD while brown is low and falls at about IU/4 through four N units in series
* while it is high, down to the slow inverter's threshold (0.70 V at tt).
XMDP delay brown VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDS delay brown delay1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1 delay1 VBN delay2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 delay2 VBN delay3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 delay3 VBN delay4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 delay4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7 x 7 um MIM, about 100 fF, with the inverter's gate and the wire about 117 fF: t_dg about 2 us at tt
XCD delay VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1

* slow first inverter (l=1) takes the ramp with little crossover current; two more square it up
XIS1 set_b1 delay VDD VSS retreg_bor_invslow
XIS2 set_b2 set_b1 VDD VSS retreg_bor_inv
XIS3 set set_b2 VDD VSS retreg_bor_inv

* ---- flag latch: NOR SR latch, clear (ARM low) dominant
XIAR clear ARM VDD VSS retreg_bor_inv
XNQ flag clear flag_b VDD VSS retreg_bor_nor2
XNQB flag_b set flag VDD VSS retreg_bor_nor2

* ---- output: kit buffer from VDD
XBUF flag VSS VSS VDD VDD BOR sky130_fd_sc_hd__buf_2

* wire: estimated routing
CWBO BO VSS 20f
CWVR VREFH VSS 20f
CWCM common VSS 5f
CWFI first VSS 5f
CWSE second VSS 5f
CWDL delay VSS 5f
CWFL flag VSS 5f
.ends retreg_bor

* Static inverter: nfet w=0.42, pfet w=0.84, both l=0.5 for low leakage.
.subckt retreg_bor_inv Y A VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_bor_inv

* Inverter for the delay's ramp: l=1 keeps the crossover current a few microamperes.
.subckt retreg_bor_invslow Y A VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_bor_invslow

* Two-input NOR: series PMOS at w=1.68 to match the single NMOS.
.subckt retreg_bor_nor2 Y A B VDD VSS
XMPA N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB Y B N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends retreg_bor_nor2
