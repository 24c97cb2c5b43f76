* ---------------------------------------------------------------------------------------------------
* ea.sp: amplifier with its bias, output current over input and output
* ---------------------------------------------------------------------------------------------------
* OUT is held by a source over the range of VG in regulation; INP sits at the reference's voltage.
* The operating points run at OUT = 1.1 V over the input difference, and at equal inputs over OUT.

.param vcm=0.447
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm inp 0 {vcm}
Vdiff inp inn 0
Vo out 0 1.1
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XEA vdd 0 en inp inn out vbp vbpc vbn vbnc retreg_ea

* ---- disabled copy for the power-down current
Vdd2 vdd2 0 {vdd}
Ven2 en2 0 0
Vcm2 inp2 0 {vcm}
Vo2 out2 0 0
XBIAS2 vdd2 0 en2 vbp2 vbpc2 vbn2 vbnc2 retreg_bias
XEA2 vdd2 0 en2 inp2 inp2 out2 vbp2 vbpc2 vbn2 vbnc2 retreg_ea

.control
save i(vo) i(vdd) i(vdd2)
op
let iq_on_a = -i(vdd)
let iq_off_a = -i(vdd2)
echo "iq_on_a = $&iq_on_a"
echo "iq_off_a = $&iq_off_a"
* single operating points: a DC sweep of this circuit takes hundreds of iterations a step
foreach vd -0.1 -0.05 -0.002 0 0.002 0.05 0.1
  alter Vdiff dc = $vd
  op
  let iout = i(vo)
  echo "ea_diff $vd 1.1 $&iout"
end
alter Vdiff dc = 0
foreach vo 0.9 1.0 1.2 1.3
  alter Vo dc = $vo
  op
  let iout = i(vo)
  echo "ea_level 0 $vo $&iout"
end
.endc
