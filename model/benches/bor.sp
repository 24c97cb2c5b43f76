* ---------------------------------------------------------------------------------------------------
* bor.sp: brown-out detector on the held reference, charges and supply coupling
* ---------------------------------------------------------------------------------------------------
* VREFH is held by a source, whose current gives the charge that the detector moves onto the hold.
* BO is at 0 V when EN rises (VOUT is still down in BIAS) and comes up to its level in regulation at
* 20 us; EN falls at 45 us (PD) and BO falls back to 0 V at 50 us. The common source of the input
* pair is left floating by EN low and settles for tens of microseconds, so the charge after EN falls
* is split at 49 us, before BO falls. A second copy, enabled with BO in regulation, takes VDD's AC
* with both inputs held.

.param vref_dc=0.447 bo_dc=0.465
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0)
Vbo bo 0 pwl(0 0 20u 0 25u {bo_dc} 50u {bo_dc} 52u 0)
Vh vrefh 0 {vref_dc}
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XBOR vdd 0 en 0 bo vrefh bor vbp vbn retreg_bor

* ---- enabled copy for the supply coupling
Vdd2 vdd2 0 {vdd} ac 1
Vbo2 bo2 0 {bo_dc}
Vh2 vrefh2 0 {vref_dc}
XBIAS2 vdd2 0 vdd2 vbp2 vbpc2 vbn2 vbnc2 retreg_bias
XBOR2 vdd2 0 vdd2 0 bo2 vrefh2 bor2 vbp2 vbn2 retreg_bor

.control
save i(vh) i(vh2) i(vbo2)
tran 0.05u 80u
meas tran q_on integ i(vh) from=4u to=19u
meas tran q_flip integ i(vh) from=19u to=44u
meas tran q_off integ i(vh) from=44u to=49u
meas tran q_drop integ i(vh) from=49u to=80u
echo "q_on = $&q_on"
echo "q_flip = $&q_flip"
echo "q_off = $&q_off"
echo "q_drop = $&q_drop"
* admittance from VDD into the hold (and into BO) at 1 kHz, read as a resistor in series with a
* capacitor
ac lin 1 1k 1k
let y_bor_re = real(i(vh2))
let y_bor_im = imag(i(vh2))
let y_bo_re = real(i(vbo2))
let y_bo_im = imag(i(vbo2))
echo "y_bor_re = $&y_bor_re"
echo "y_bor_im = $&y_bor_im"
echo "y_bo_re = $&y_bo_re"
echo "y_bo_im = $&y_bo_im"
.endc
