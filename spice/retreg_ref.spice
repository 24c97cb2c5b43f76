*------------------------------------------------------------------------------
* retreg_ref.spice  3T reference and output divider
*------------------------------------------------------------------------------
.subckt retreg_ref VDD VSS VOUT VREF FB

* VREF = V2T + VGS(XB): a 2T cell (native XN over the thick-oxide diode XA, the native's gate on
* the cell's own ground) stacked on the thick-oxide diode XB, which lifts that ground to node mid.
* The 2T part rises with temperature and XB's VGS falls: VREF is 0.448 V at tt with 4.2 mV (0.95%)
* over 0 to 70 C (scratch deck ref_temp.sp, tt_1v80_27c). Cell current 0.68 nA at tt, 16 nA at
* ff_1v98_70c, 46 pA at ss_1v62_0c (scratch deck ref_dc.sp). Always on, with no enable. VREF has a
* very high output resistance and drives only MOS gates and the hold capacitor.

* native nfet_03v3_nvt, 4 units of w=12 l=0.9: top of the 2T cell, gate at mid, source VREF.
* l=0.9: inside the L>=0.6 bin (below 0.6 um the model's threshold falls steeply), long for
* little DIBL from VDD. 4 x 12 um: W*L = 43 um2 (sigma Vth 1.25 mV); W sets the cell current.
XN1 VDD mid VREF VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2 VDD mid VREF VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN3 VDD mid VREF VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN4 VDD mid VREF VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
* XA: nfet_g5v0d10v5 diode VREF -> mid, 2 units w=40 l=0.5: the 2T cell's lower device.
* Wide and short (W/L 160) keeps the 2T's PTAT share small; W*L = 40 um2 (sigma 1.3 mV).
XA1 VREF VREF mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XA2 VREF VREF mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* XB: nfet_g5v0d10v5 diode mid -> VSS, 8 units w=40 l=0.5: lifts the cell by VGS ~0.16 V.
* Its unit count trims VREF and the drift (size scan at tt: 7 units 0.452 V and 1.3%, 8 units
* 0.447 V and 1.0%); its VGS goes 1:1 into VREF, so it is the largest: W*L = 160 um2 (sigma 0.65 mV).
XB1 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB2 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB3 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB4 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB5 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB6 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB7 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB8 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Divider VOUT -> FB -> VSS: res_xhigh_po units, all alike (w=0.69 l=41.7, ~131.5 kohm each),
* separate instances to interdigitate. beta = 17/38 = 0.44737 = VREF(tt)/1.00 V: 21 units
* VOUT -> FB, 17 units FB -> VSS, 38 x 131.5k = 5.0 Mohm, 0.2 uA at VOUT = 1 V.
* w=0.69: narrowest width without the model's current-crowding term; unit sigma 0.86%,
* ratio sigma (1-beta)*0.86%*sqrt(1/17+1/21) = 0.155%. Body to VSS.
XRT1 VOUT rt1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT2 rt1 rt2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT3 rt2 rt3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT4 rt3 rt4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT5 rt4 rt5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT6 rt5 rt6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT7 rt6 rt7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT8 rt7 rt8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT9 rt8 rt9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT10 rt9 rt10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT11 rt10 rt11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT12 rt11 rt12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT13 rt12 rt13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT14 rt13 rt14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT15 rt14 rt15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT16 rt15 rt16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT17 rt16 rt17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT18 rt17 rt18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT19 rt18 rt19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT20 rt19 rt20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRT21 rt20 FB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB1 FB rb1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB5 rb4 rb5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB6 rb5 rb6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB7 rb6 rb7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB8 rb7 rb8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB9 rb8 rb9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB10 rb9 rb10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB11 rb10 rb11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB12 rb11 rb12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB13 rb12 rb13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB14 rb13 rb14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB15 rb14 rb15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB16 rb15 rb16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
XRB17 rb16 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=41.7
.ends retreg_ref
