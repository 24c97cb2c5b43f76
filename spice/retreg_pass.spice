*------------------------------------------------------------------------------
* retreg_pass.spice  header, native follower, compensation and bleeder
*------------------------------------------------------------------------------
.subckt retreg_pass VDD VSS VG VOUT HDR_B EN_BLD

* header: the native follower conducts at VG = 0, so the header, not the gate, stops the
* power-down current. w=360 l=0.5 nf=36 (10 um fingers): 26.9 mV of drop at 500 uA, budget 30 mV
* (eapass scratch headroom deck, ss_1v62_0c; w=300 gave 32 mV in the eapass header sweep,
* ss_1v62_0c); pass-path leakage when open 45 pA (eapass scratch power-down deck, ff_1v98_70c)
XHDR dh HDR_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=10.44 ps=31.02

* follower: L = 0.9 um, the longest native length the models take on the 5 nm grid (0.908 is off
* grid and fails the model's lmax of 0.90799999 um); w=240 nf=24 (10 um fingers) keeps VG at
* 1.299 V = VDD - 0.321 V at 500 uA (eapass scratch headroom deck, ss_1v62_0c; w=80 needed 1.40 V
* in the eapass native sweep, ss_1v62_0c); at 2.7 uA it is near weak inversion, gm + gmb = 96 uS
* (eapass scratch loop deck, tt_1v80_27c), for the no-load output pole
XNAT dh VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54

* compensation Cc from VG to VSS: two MIM instances of 55 x 55 um, about 12 pF at nominal
* (dominant pole at VG; with the amplifier's Gm of about 9.5 uS the UGF is 43.5 kHz at tt_1v80_27c,
* 38.2 kHz at ss_1v62_0c, no load, eapass scratch loop deck)
XCC1 VG VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCC2 VG VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* bleeder: res_xhigh_po w=1.41 (a width with models), l=270 in 3 segments: 2.50 uA at VOUT = 1 V
* (2.17 ss, 2.94 ff; eapass scratch iq deck), raised from 2 uA so the no-load output pole
* (gm+gmb)/(2 pi CL) stays at least 3.4 x UGF at every corner (eapass scratch loop deck)
XRB1 VOUT rb1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=90
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=90
XRB3 rb2 rbs VSS sky130_fd_pr__res_xhigh_po w=1.41 l=90
* bleeder switch: w=2 l=0.5, a few kohm in series with 400 kohm
XSWB rbs EN_BLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VG pull-down while HDR_B is high: w=1 l=0.5 holds VG at 3 mV against the amplifier's 625 nA at
* most (eapass scratch BIAS-state deck, ss_1v62_0c)
XPDG VG HDR_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CWVG VG VSS 20f
CWDH dh VSS 30f
CWVO VOUT VSS 50f
.ends retreg_pass
