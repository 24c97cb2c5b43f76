* ---------------------------------------------------------------------------------------------------
* ref.sp: reference alone, VREF over VDD and its output resistance
* ---------------------------------------------------------------------------------------------------
* VREF is loaded by the soft-start as in OFF (its filter and hold, the mux's junctions): that load
* takes about 1 pA at ss_1v62_0c, which moves a reference of 0.7 Gohm by 0.9 mV. The divider is
* driven from a 1.00 V source on VOUT.

* ---- free reference, VDD stepped around the corner's supply
Vdd1 vdd1a 0 {vdd}
Vline vdd1 vdd1a 0
Vo1 vo1 0 1.0
Vprobe vdd1 vdd1ref 0
XREF1 vdd1ref 0 vo1 vref1 fb1 bo1 retreg_ref
XSS1 vdd1 0 0 vdd1 vdd1 vref1 vset1 handoff1 vrefh1 vdd1 0 retreg_ss

* ---- second copy, VREF forced around the first copy's own value
Vdd2 vdd2 0 {vdd} ac 1
Vo2 vo2 0 1.0
XREF2 vdd2 0 vo2 vref2 fb2 bo2 retreg_ref
XSS2 vdd2 0 0 vdd2 vdd2 vref2 vset2 handoff2 vrefh2 vdd2 0 retreg_ss
Efree vfree 0 vref1 0 1
Vforce vref2 vfree 0

.control
set wr_singlescale
set wr_vecnames
save v(vref1) v(vref2) i(vprobe) i(vforce)
op
let vref_op = v(vref1)
let iref_a = i(vprobe)
echo "vref_op = $&vref_op"
echo "iref_a = $&iref_a"
dc Vline -0.1 0.1 0.02
wrdata ref_line.txt v(vref1)
dc Vforce -0.004 0.004 0.001
wrdata ref_out.txt i(vforce)
* supply coupling into the forced VREF: its imaginary part is a capacitance from VDD
ac lin 1 1k 1k
let c_dd_f = imag(i(vforce))/(2*pi*1e3)
let g_dd_s = real(i(vforce))
echo "c_dd_f = $&c_dd_f"
echo "g_dd_s = $&g_dd_s"
.endc
