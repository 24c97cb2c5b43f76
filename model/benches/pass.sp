* ---------------------------------------------------------------------------------------------------
* pass.sp: pass block with the divider on VOUT, I-V and switches
* ---------------------------------------------------------------------------------------------------
* VOUT is held at 1.00 V, so the follower's current is read in the supply. The divider is the
* reference block's own, on the same VOUT.

* ---- header closed: follower current over VG and VDD
Vdd vdda 0 {vdd}
Vline vdd vdda 0
Vg vg 0 1.2
Vo vout 0 1.0
Vhdr hdrb 0 0
Vbld enbld 0 {vdd}
XPASS vdd 0 vg vout hdrb enbld retreg_pass
Vdr vddr 0 {vdd}
XREF vddr 0 vout vref fb bo retreg_ref

* ---- header open, bleeder on: VG pull-down, bleeder, Cc (AC at VG)
Vdd2 vdd2 0 {vdd}
Vg2 vg2 0 0.05 ac 1
Vo2 vout2 0 1.0
Vhdr2 hdrb2 0 {vdd}
Vbld2 enbld2 0 {vdd}
XPASS2 vdd2 0 vg2 vout2 hdrb2 enbld2 retreg_pass

* ---- header open, bleeder off
Vdd3 vdd3 0 {vdd}
Vg3 vg3 0 0
Vo3 vout3 0 1.0
Vhdr3 hdrb3 0 {vdd}
Vbld3 enbld3 0 0
XPASS3 vdd3 0 vg3 vout3 hdrb3 enbld3 retreg_pass

* ---- divider alone (AC at VOUT for the tap's delay)
Vdr4 vddr4 0 {vdd}
Vo4 vout4 0 1.0 ac 1
XREF4 vddr4 0 vout4 vref4 fb4 bo4 retreg_ref

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vg2) i(vo2) i(vo3) i(vdd3) i(vo4) v(fb4) v(bo4)
op
let gpd_s = -i(vg2)/0.05
let ibld_a = i(vo3) - i(vo2)
let ipd_a = -i(vdd3)
let idiv_a = -i(vo4)
let fb_v = v(fb4)
let bo_v = v(bo4)
echo "gpd_s = $&gpd_s"
echo "ibld_a = $&ibld_a"
echo "ipd_a = $&ipd_a"
echo "idiv_a = $&idiv_a"
echo "fb_v = $&fb_v"
echo "bo_v = $&bo_v"
ac lin 1 10k 10k
let cc_f = abs(imag(i(vg2)))/(2*pi*10e3)
echo "cc_f = $&cc_f"
* the divider's tap lags VOUT through the resistors' own capacitance
let tau_div_s = -imag(v(fb4))/real(v(fb4))/(2*pi*10e3)
echo "tau_div_s = $&tau_div_s"
dc Vg 0.3 1.6 0.01 Vline -0.05 0.05 0.05
wrdata pass_iv.txt i(vdd)
.endc
