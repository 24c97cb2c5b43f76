* ---------------------------------------------------------------------------------------------------
* ss.sp: soft-start through one PD cycle, ramp, comparator and kicks
* ---------------------------------------------------------------------------------------------------
* Bias from the bias block, VSET into the amplifier's input pair, OUT held at a VG of regulation.
* INN follows VSET through the closed loop's time constant Cc / (beta Gm) (r_lag into 1 pF, from the
* fitted amplifier and pass): a step of VSET at handoff then meets an unbalanced pair, as in the
* regulator, and the pair's gate charge goes to the hold. VREF is fed through 1 Tohm, so every kick
* stays on the hold capacitor and shows as a step of VREF. The steps are read 60 us and 35 us after
* their edges, since the hold reaches the VREF pin through the filter.

.param vref_dc=0.447 r_lag=3meg
Vdd vdd 0 {vdd}
* OFF until 5 us; BIAS until 40 us; RAMP and SETTLE until 260 us; ON until 300 us; then OFF
Ven en 0 pwl(0 0 5u 0 5.01u {vdd} 300u {vdd} 300.01u 0)
Vss enss 0 pwl(0 0 5u 0 5.01u {vdd} 260u {vdd} 260.01u 0)
Vrr rr 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 260u 0 260.01u {vdd})
Vclr clr 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 300u 0 300.01u {vdd})
Vref vsrc 0 {vref_dc}
Rfeed vsrc vref 1e12
XBIAS vdd 0 en vbp vbpc vbn vbnc retreg_bias
XSS vdd 0 enss rr clr vref vset handoff vrefh vbp vbn retreg_ss
XEA vdd 0 en vset inn vg vbp vbpc vbn vbnc retreg_ea
Einn innr 0 vset 0 1
Rlag innr inn {r_lag}
Clag inn 0 1p
Vg vg 0 1.2
Iac 0 vref dc 0 ac 1
.ic v(vref)={vref_dc}

.control
save v(vref) v(handoff) v(clr) v(xss.ramp) v(vset) i(vdd)
tran 0.2u 320u
meas tran t_release when v(clr)=0.9 fall=1
meas tran t_ho when v(handoff)=0.9 rise=1
meas tran t_cross when v(xss.ramp)=v(vref) rise=1
meas tran v_ramp_ho find v(xss.ramp) when v(handoff)=0.9 rise=1
meas tran vref_start find v(vref) at=4u
meas tran vref_end find v(vref) at=318u
meas tran vref_on_end find v(vref) at=259u
meas tran vref_off find v(vref) at=295u
meas tran vref_before avg v(vref) from=30u to=35u
meas tran i_on avg i(vdd) from=30u to=35u
meas tran i_settle avg i(vdd) from=250u to=255u
meas tran i_onstate avg i(vdd) from=280u to=295u
meas tran i_off avg i(vdd) from=310u to=318u
let t_pre = t_ho - 1u
let t_post = t_ho + 60u
meas tran vref_pre find v(vref) at=t_pre
meas tran vref_post find v(vref) at=t_post
echo "t_release = $&t_release"
echo "t_ho = $&t_ho"
echo "t_cross = $&t_cross"
echo "v_ramp_ho = $&v_ramp_ho"
echo "vref_pre = $&vref_pre"
echo "vref_post = $&vref_post"
echo "vref_start = $&vref_start"
echo "vref_end = $&vref_end"
echo "vref_on_end = $&vref_on_end"
echo "vref_off = $&vref_off"
echo "i_on = $&i_on"
echo "i_settle = $&i_settle"
echo "i_onstate = $&i_onstate"
echo "i_off = $&i_off"
* the hold seen through the filter: a capacitance at 10 Hz, the filter's resistance at 1 kHz
ac lin 1 10 10
let c_vref = 1/(2*pi*10*abs(v(vref)))
echo "c_vref = $&c_vref"
ac lin 1 1k 1k
let r_filt_ohm = real(v(vref))
echo "r_filt_ohm = $&r_filt_ohm"
.endc
