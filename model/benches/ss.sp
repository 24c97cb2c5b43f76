* ---------------------------------------------------------------------------------------------------
* ss.sp: soft-start through one PD cycle, ramp, comparator, kicks and hold buffer
* ---------------------------------------------------------------------------------------------------
* Bias from the bias block, VSET into the amplifier's input pair, OUT held at a VG of regulation.
* INN follows VSET through the closed loop's time constant Cc / (beta Gm) (r_lag into 1 pF, from the
* fitted amplifier and pass): a step of VSET at handoff then meets an unbalanced pair, as in the
* regulator, and the pair's gate charge goes to the hold. VREF is fed through 1 Tohm, so every kick
* stays on the hold and the VREF pin. The steps are read on the hold (VREFH) 60 us and 35 us after
* their edges. In RAMP the hold is driven by the buffer, and the pin floats with the filter.
*
* A second soft-start (XSS2) shows the hold buffer alone. Its VREF pin is held by a source, its hold
* starts from 0 V, and CLR is held high, so the latch never sets and the buffer drives the hold from
* the end of BIAS to the end of EN_SS. A third (XSS3) sits in SETTLE, as in the psrr bench, with its
* VREF and hold held by sources and the amplifier's input on its VSET; an AC of 1 on its own supply
* gives the coupling from VDD into the hold, through the comparator's and the amplifier's input pairs
* and the switches.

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

* ---- hold buffer alone, on its own supply so that i(vdd) stays the first copy's
Vdd2 vdd2 0 {vdd}
Vpin vpin 0 {vref_dc}
XBIAS2 vdd2 0 en vbp2 vbpc2 vbn2 vbnc2 retreg_bias
XSS2 vdd2 0 enss rr vdd2 vpin vset2 handoff2 vrefh2 vbp2 vbn2 retreg_ss

* ---- SETTLE, for the supply's coupling into the hold
Vdd3 vdd3 0 {vdd} ac 1
Vpin3 vpin3 0 {vref_dc}
Vhold3 vrefh3 0 {vref_dc}
Vinn3 inn3 0 {vref_dc}
Vg3 vg3 0 1.2
XBIAS3 vdd3 0 vdd3 vbp3 vbpc3 vbn3 vbnc3 retreg_bias
XSS3 vdd3 0 vdd3 0 0 vpin3 vset3 handoff3 vrefh3 vbp3 vbn3 retreg_ss
XEA3 vdd3 0 vdd3 vset3 inn3 vg3 vbp3 vbpc3 vbn3 vbnc3 retreg_ea

* initial state
* The floating VREF, the holds and the filter's end are given their values, because the
* res_xhigh_po chain behind a switch can lead the operating point to a state with no physical
* meaning. The buffer's own hold starts from 0 V.
.ic v(vref)={vref_dc} v(vrefh)={vref_dc} v(xss.vrefs)={vref_dc} v(vrefh2)=0
.nodeset v(vref)={vref_dc} v(vrefh)={vref_dc} v(xss.vrefs)={vref_dc} v(xss2.vrefs)={vref_dc}
+ v(xss3.vrefs)={vref_dc} v(xss3.bo)={vref_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefh) v(handoff) v(clr) v(xss.ramp) v(vset) i(vdd)
save v(vrefh2) v(handoff2) v(xss2.drv) v(handoff3) i(vhold3)
tran 0.2u 320u
meas tran t_release when v(clr)=0.9 fall=1
meas tran t_ho when v(handoff)=0.9 rise=1
meas tran t_cross when v(xss.ramp)=v(vrefh) rise=1
meas tran v_cross find v(vrefh) when v(xss.ramp)=v(vrefh) rise=1
meas tran v_ramp_ho find v(xss.ramp) when v(handoff)=0.9 rise=1
meas tran vrefh_ho find v(vrefh) when v(handoff)=0.9 rise=1
meas tran vref_start find v(vrefh) at=4u
meas tran vref_end find v(vrefh) at=318u
meas tran vref_on_end find v(vrefh) at=259u
meas tran vref_off find v(vrefh) at=295u
meas tran vref_before avg v(vrefh) from=30u to=35u
meas tran i_on avg i(vdd) from=30u to=35u
meas tran i_settle avg i(vdd) from=250u to=255u
meas tran i_onstate avg i(vdd) from=280u to=295u
meas tran i_off avg i(vdd) from=310u to=318u
let t_pre = t_ho - 1u
let t_post = t_ho + 60u
meas tran vref_pre find v(vrefh) at=t_pre
meas tran vref_post find v(vrefh) at=t_post
meas tran pin_pre find v(vref) at=t_pre
meas tran t_drive when v(xss2.drv)=0.9 rise=1
meas tran t_drive_end when v(xss2.drv)=0.9 fall=1
meas tran handoff2_max max v(handoff2) from=40u to=255u
meas tran handoff3_min min v(handoff3) from=1u to=318u
echo "t_release = $&t_release"
echo "t_ho = $&t_ho"
echo "t_cross = $&t_cross"
echo "v_cross = $&v_cross"
echo "v_ramp_ho = $&v_ramp_ho"
echo "vrefh_ho = $&vrefh_ho"
echo "vref_pre = $&vref_pre"
echo "vref_post = $&vref_post"
echo "pin_pre = $&pin_pre"
echo "vref_start = $&vref_start"
echo "vref_end = $&vref_end"
echo "vref_on_end = $&vref_on_end"
echo "vref_off = $&vref_off"
echo "vref_before = $&vref_before"
echo "i_on = $&i_on"
echo "i_settle = $&i_settle"
echo "i_onstate = $&i_onstate"
echo "i_off = $&i_off"
echo "t_drive = $&t_drive"
echo "t_drive_end = $&t_drive_end"
echo "handoff2_max = $&handoff2_max"
echo "handoff3_min = $&handoff3_min"
wrdata ss_buffer.txt v(vrefh2)
* the hold seen through the filter: a capacitance at 10 Hz, the filter's resistance at 1 kHz; the
* supply's coupling into the held VREFH at 1 kHz
ac lin 1 10 10
let c_vref = 1/(2*pi*10*abs(v(vref)))
echo "c_vref = $&c_vref"
ac lin 1 1k 1k
let r_filt_ohm = real(v(vref))
let c_dh_f = imag(i(vhold3))/(2*pi*1e3)
echo "r_filt_ohm = $&r_filt_ohm"
echo "c_dh_f = $&c_dh_f"
.endc
