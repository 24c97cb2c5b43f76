*------------------------------------------------------------------------------
* retreg_ref.spice  3T reference and output divider
*------------------------------------------------------------------------------
.subckt retreg_ref VDD VSS VOUT VREF FB BO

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
* Divider VOUT -> BO -> FB -> VSS: res_xhigh_po units, all alike (w=0.69 l=13.9, ~43.8 kohm
* each), separate instances to interdigitate. beta = 51/114 = 17/38 = 0.44737 = VREF(tt)/1.00 V:
* 63 units VOUT -> FB, 51 units FB -> VSS, 114 x 43.8k = 5.0 Mohm, 0.2 uA at VOUT = 1 V.
* BO, the brown-out tap, is two units above FB: k_bo = 53/114, so the detector trips at
* VOUT = 51/53 = 0.962 of the regulated VOUT, which needs the short 1/114 unit.
* w=0.69: narrowest width without the model's current-crowding term; unit sigma 1.49%,
* ratio sigma (1-beta)*1.49%*sqrt(1/51+1/63) = 0.155%. Body to VSS.
XRT1 VOUT rt1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT2 rt1 rt2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT3 rt2 rt3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT4 rt3 rt4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT5 rt4 rt5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT6 rt5 rt6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT7 rt6 rt7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT8 rt7 rt8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT9 rt8 rt9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT10 rt9 rt10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT11 rt10 rt11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT12 rt11 rt12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT13 rt12 rt13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT14 rt13 rt14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT15 rt14 rt15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT16 rt15 rt16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT17 rt16 rt17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT18 rt17 rt18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT19 rt18 rt19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT20 rt19 rt20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT21 rt20 rt21 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT22 rt21 rt22 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT23 rt22 rt23 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT24 rt23 rt24 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT25 rt24 rt25 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT26 rt25 rt26 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT27 rt26 rt27 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT28 rt27 rt28 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT29 rt28 rt29 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT30 rt29 rt30 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT31 rt30 rt31 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT32 rt31 rt32 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT33 rt32 rt33 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT34 rt33 rt34 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT35 rt34 rt35 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT36 rt35 rt36 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT37 rt36 rt37 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT38 rt37 rt38 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT39 rt38 rt39 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT40 rt39 rt40 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT41 rt40 rt41 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT42 rt41 rt42 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT43 rt42 rt43 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT44 rt43 rt44 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT45 rt44 rt45 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT46 rt45 rt46 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT47 rt46 rt47 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT48 rt47 rt48 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT49 rt48 rt49 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT50 rt49 rt50 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT51 rt50 rt51 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT52 rt51 rt52 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT53 rt52 rt53 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT54 rt53 rt54 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT55 rt54 rt55 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT56 rt55 rt56 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT57 rt56 rt57 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT58 rt57 rt58 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT59 rt58 rt59 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT60 rt59 rt60 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT61 rt60 BO VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT62 BO rt62 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRT63 rt62 FB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB1 FB rb1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB5 rb4 rb5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB6 rb5 rb6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB7 rb6 rb7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB8 rb7 rb8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB9 rb8 rb9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB10 rb9 rb10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB11 rb10 rb11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB12 rb11 rb12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB13 rb12 rb13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB14 rb13 rb14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB15 rb14 rb15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB16 rb15 rb16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB17 rb16 rb17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB18 rb17 rb18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB19 rb18 rb19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB20 rb19 rb20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB21 rb20 rb21 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB22 rb21 rb22 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB23 rb22 rb23 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB24 rb23 rb24 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB25 rb24 rb25 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB26 rb25 rb26 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB27 rb26 rb27 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB28 rb27 rb28 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB29 rb28 rb29 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB30 rb29 rb30 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB31 rb30 rb31 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB32 rb31 rb32 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB33 rb32 rb33 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB34 rb33 rb34 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB35 rb34 rb35 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB36 rb35 rb36 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB37 rb36 rb37 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB38 rb37 rb38 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB39 rb38 rb39 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB40 rb39 rb40 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB41 rb40 rb41 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB42 rb41 rb42 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB43 rb42 rb43 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB44 rb43 rb44 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB45 rb44 rb45 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB46 rb45 rb46 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB47 rb46 rb47 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB48 rb47 rb48 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB49 rb48 rb49 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB50 rb49 rb50 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XRB51 rb50 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
.ends retreg_ref
