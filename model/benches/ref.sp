* ---------------------------------------------------------------------------------------------------
* ref.sp: reference alone, VREF over VDD, its output resistance and capacitance
* ---------------------------------------------------------------------------------------------------
* VREF is loaded by the soft-start as in OFF (its filter and hold, the mux's junctions): that load
* takes about 1 pA at ss_1v62_0c, which moves a reference of 0.7 Gohm by 0.9 mV. The divider is
* driven from a 1.00 V source on VOUT. A third copy sees the soft-start as in RAMP, filter open and
* hold buffer on, which leaves VREF on its own capacitance.

* ---- free reference, VDD stepped around the corner's supply
Vdd1 vdd1a 0 {vdd}
Vline vdd1 vdd1a 0
Vo1 vo1 0 1.0
Vprobe vdd1 vdd1ref 0
XREF1 vdd1ref 0 vo1 vref1 fb1 bo1 retreg_ref
XSS1 vdd1 0 0 vdd1 vdd1 vref1 vset1 handoff1 vrefh1 vdd1 0 retreg_ss

* ---- second copy, VREF forced around the first copy's own value. VREFH follows it through an
* ideal source to ground, so that the filter carries no current and the supply's coupling is read at
* VREF alone (ss.sp reads the hold's own).
Vdd2 vdd2 0 {vdd} ac 1
Vo2 vo2 0 1.0
XREF2 vdd2 0 vo2 vref2 fb2 bo2 retreg_ref
XSS2 vdd2 0 0 vdd2 vdd2 vref2 vset2 handoff2 vrefh2 vdd2 0 retreg_ss
Efree vfree 0 vref1 0 1
Vforce vref2 vfree 0
Ehold2 vrefh2 0 vref2 0 1

* ---- third copy, soft-start held in RAMP (CLR high keeps the latch clear), VREF forced
Vdd3 vdd3 0 {vdd}
Vo3 vo3 0 1.0
XREF3 vdd3 0 vo3 vref3 fb3 bo3 retreg_ref
XBIAS3 vdd3 0 vdd3 vbp3 vbpc3 vbn3 vbnc3 retreg_bias
XSS3 vdd3 0 vdd3 0 vdd3 vref3 vset3 handoff3 vrefh3 vbp3 vbn3 retreg_ss
Vown vref3 vfree 0 ac 1

* The holds and the filter's ends are given their values, because the res_xhigh_po chain behind a
* switch can lead the operating point to a state with no physical meaning.
.nodeset v(vrefh1)=0.45 v(xss1.vrefs)=0.45 v(xss2.vrefs)=0.45
+ v(vrefh3)=0.45 v(xss3.vrefs)=0.45 v(xss3.bo)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref1) v(vref2) v(handoff3) i(vprobe) i(vforce) i(vown)
op
let vref_op = v(vref1)
let iref_a = i(vprobe)
echo "vref_op = $&vref_op"
echo "iref_a = $&iref_a"
let handoff_ramp = v(handoff3)
echo "handoff_ramp = $&handoff_ramp"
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
* VREF's own capacitance, to VDD as well as to VSS, from its admittance at 10 Hz. The reference's
* inner nodes make it fall with frequency (in this copy at ss_1v62_0c, 0.56 pF at 10 Hz and
* 0.36 pF at 1 kHz), and the low-frequency value follows the slow relaxation of VREF in RAMP.
ac lin 1 10 10
let g_own_s = -real(i(vown))
let c_own_f = -imag(i(vown))/(2*pi*10)
echo "g_own_s = $&g_own_s"
echo "c_own_f = $&c_own_f"
.endc
