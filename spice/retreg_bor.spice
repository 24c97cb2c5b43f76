*------------------------------------------------------------------------------
* retreg_bor.spice  brown-out comparator, deglitch delay and flag
*------------------------------------------------------------------------------
.subckt retreg_bor VDD VSS EN ARM BO VREFH BOR VBP VBN

* Every PMOS is at least l=0.5: a pfet_01v8 of l=0.15 leaks about 20 nA a device at ff_1v98_70c
* with its gate off (0.24 nA at tt), four times the block's budget with EN low.

* ---- local enable inverter
XIEN enable_b EN VDD VSS retreg_bor_inv

* ---- first stage: pfet_01v8 pair, NMOS mirror load
* tail: switch, then two strings of five P units in series, 0.4 IU (100 nA at tt). With IU/4 the
* first stage took 2.5 us to swing its output after a 50 mV step at VOUT (tt_1v80_27c); with IU/3
* and the drawn wiring on first, bor_lag_us was 2.98 us at ss_1v62_0c against its 3 us.
XMTS tail_switch enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA1 tA1 VBP tail_switch VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA2 tA2 VBP tA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 tA3 VBP tA2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA4 tA4 VBP tA3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA5 common VBP tA4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB1 tB1 VBP tail_switch VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB2 tB2 VBP tB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB3 tB3 VBP tB2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB4 tB4 VBP tB3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB5 common VBP tB4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: eight units w=4 l=4 a side (128 um2), weak inversion at 0.2 IU a side. With six a side
* the offset sigma over 30 seeds was 1.25 mV on the schematic and 1.77 mV extracted (tt_1v80_27c)
* against 1.5 mV; with eight, 1.10 mV on the schematic. The diode side is the VREFH side, so the node that swings
* (first) hangs on BO's devices.
* The pair sits in a well of its own, fed from VDD through an RC filter (below). With the well on
* VDD, the gate-to-bulk capacitance of BO's devices (about 250 fF in weak inversion) coupled a 0.3 V
* line step in 1 us into BO's 1.2 Mohm tap by 39 mV and set BOR (tt_1v80_27c). With the well on the
* common source, its 0.35 V swing at each EN edge kicked VREFH by 14 mV through the same capacitance
* (ss_1v62_0c, pdcycle bench), where the reference takes tens of milliseconds to restore it.
XMR1 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8 diode VREFH common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB7 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 first BO common well sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well filter: 7 units w=0.35 l=100 (4.4 to 5.9 Mohm over the corners, as the soft-start's supply
* filter) into a 70 x 70 um MIM (about 10 pF), tau about 50 us, so a 0.3 V step in 1 us reaches BO
* as about 1 mV. The well draws only junction leakage, picoamperes, so it sits at VDD in steady state.
XRW1 VDD rw1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW2 rw1 rw2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW3 rw2 rw3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW4 rw3 rw4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW5 rw4 rw5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW6 rw5 rw6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRW7 rw6 well VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XCW well VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1

* mirror load: one string of six N units a side (W/L 1/24, 24 um2), in moderate to strong inversion,
* so its share of the offset stays under the pair's. With four units a side the offset sigma was 1.63
* mV over 30 seeds (tt_1v80_27c, six pair units a side) against 1.5 mV; with six, 1.25 mV. With three strings of four a
* side (48 um2) the output string's channel, in triode while first rests near VSS, loaded first with
* about 200 fF and the first 0.1 V of its swing took 0.8 us (tt_1v80_27c).
XLDA1 diode diode da1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDA2 da1 diode da2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDA3 da2 diode da3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDA4 da3 diode da4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDA5 da4 diode da5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDA6 da5 diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA1 first diode fa1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA2 fa1 diode fa2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA3 fa2 diode fa3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA4 fa3 diode fa4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA5 fa4 diode fa5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFA6 fa5 diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first is high while BO is below VREFH. EN low pulls it to VSS (no floating gate).
XMFD first enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- second stage: NMOS (gate first) against four P units in series, about IU/4
* In regulation first sits near VSS, so this NMOS is off and the stage draws no current.
XMS1 second1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 second2 VBP second1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 second3 VBP second2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 second VBP second3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XMSN: low-threshold, so it sinks IU/4 with first near 0.3 V and the first stage swings less; at
* w=1 l=1 (nfet_01v8) its gate was a fifth of first's capacitance
XMSN second first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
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
