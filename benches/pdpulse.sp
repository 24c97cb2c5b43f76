* pdpulse: 3 us PD pulses in BIAS, RAMP and SETTLE, then a whole wake
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0

* pulse times
* PD first falls at 10 us. The pulse in BIAS comes 15 us later, the one in RAMP 60 us after the next
* release (RAMP starts 34 us after a release and lasts 58 to 120 us over the corners). HANDOFF comes
* 92.5 us (ff_1v98_70c), 120.5 us (tt_1v80_27c) or 153.5 us (ss_1v62_0c) after a release (wake
* bench), so the pulse in SETTLE is placed 15 us after it by the supply. The bench checks the state
* at each pulse and gives no figure if a pulse missed its state.
.param tpulse=3u
.param t1=25u
.param r1={t1 + tpulse}
.param t2={r1 + 60u}
.param r2={t2 + tpulse}
.param tho={vdd < 1.7 ? 153.5u : (vdd > 1.9 ? 92.5u : 120.5u)}
.param t3={r2 + tho + 15u}
.param r3={t3 + tpulse}
.param tstop={r3 + 250u}
.csparam t1={t1}
.csparam r1={r1}
.csparam t2={t2}
.csparam r2={r2}
.csparam t3={t3}
.csparam r3={r3}
.csparam tstop={tstop}
.param nclk={floor(tstop/1u)}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pin drivers
Vclk clkin 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u {nclk})
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0
+ {t1} 0 {t1 + 0.1n} {vdd} {r1} {vdd} {r1 + 0.1n} 0
+ {t2} 0 {t2 + 0.1n} {vdd} {r2} {vdd} {r2 + 0.1n} 0
+ {t3} 0 {t3 + 0.1n} {vdd} {r3} {vdd} {r3 + 0.1n} 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

* time-step guides
* Breakpoints after each rising clock edge, as in the wake bench, and through each of PD's seven edges
VGUIDE guide 0 pulse(0 1 0.5001u 0.3n 4.8n 1.2n 1u {nclk})
XGP0 guide_p0 pd_edge_guide t=10u
XGP1 guide_p1 pd_edge_guide t={t1}
XGR1 guide_r1 pd_edge_guide t={r1}
XGP2 guide_p2 pd_edge_guide t={t2}
XGR2 guide_r2 pd_edge_guide t={r2}
XGP3 guide_p3 pd_edge_guide t={t3}
XGR3 guide_r3 pd_edge_guide t={r3}

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
XLD vout 0 rail_load

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* ready_early is 1 if READY was above half the supply at any time before the last release or while
* VOUT was outside 2% of its final value (the mean of the last 20 us), else 0. wake_us is the last
* release to READY. State: the sequencer's outputs just before each pulse (BIAS: EN_BIAS high and
* the header open; RAMP: header closed, HANDOFF low; SETTLE: HANDOFF high, READY low) and near the
* end of each pulse (OFF: EN_BIAS low, header open), BIAS 32 clocks after each of the last three
* releases and READY 33 to 35 clocks after the last HANDOFF.
.control
set num_threads=1
save v(vout) v(ready) v(pd) v(vdd) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
tran 0.2u $&tstop
let tend = tstop - 1e-6
let tfinal = tstop - 20e-6
meas tran m_vdd_v find v(vdd) at=$&tend
meas tran m_vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran m_ready_end find v(ready) at=$&tend

* state before and during each pulse
let b1 = t1 - 0.1e-6
let b2 = t2 - 0.1e-6
let b3 = t3 - 0.1e-6
let o1 = r1 - 0.1e-6
let o2 = r2 - 0.1e-6
let o3 = r3 - 0.1e-6
meas tran m_bias_en find v(xdut.en_bias) at=$&b1
meas tran m_bias_hdr find v(xdut.hdr_b) at=$&b1
meas tran m_ramp_hdr find v(xdut.hdr_b) at=$&b2
meas tran m_ramp_ho find v(xdut.handoff) at=$&b2
meas tran m_settle_ho find v(xdut.handoff) at=$&b3
meas tran m_settle_ready find v(ready) at=$&b3
meas tran m_off1_en find v(xdut.en_bias) at=$&o1
meas tran m_off2_en find v(xdut.en_bias) at=$&o2
meas tran m_off3_en find v(xdut.en_bias) at=$&o3
meas tran m_off2_hdr find v(xdut.hdr_b) at=$&o2
meas tran m_off3_hdr find v(xdut.hdr_b) at=$&o3

* BIAS after the last three releases, SETTLE of the last wake
meas tran m_bias2 when v(xdut.en_bias)=0.9 rise=2
meas tran m_bias3 when v(xdut.en_bias)=0.9 rise=3
meas tran m_bias4 when v(xdut.en_bias)=0.9 rise=4
meas tran m_ramp1 when v(xdut.hdr_b)=0.9 fall=1
meas tran m_ramp2 when v(xdut.hdr_b)=0.9 fall=2
meas tran m_ramp3 when v(xdut.hdr_b)=0.9 fall=3
meas tran m_ho2 when v(xdut.handoff)=0.9 rise=2
meas tran m_t_ready when v(ready)=0.9 rise=1
let bias_a_us = (m_ramp1 - m_bias2)*1e6
let bias_b_us = (m_ramp2 - m_bias3)*1e6
let bias_c_us = (m_ramp3 - m_bias4)*1e6
let settle_us = (m_t_ready - m_ho2)*1e6
let wake_us = (m_t_ready - r3)*1e6

* READY against the rail
let vout_out = abs(v(vout) - m_vfinal) gt 0.02*m_vfinal
let bad_time = (time lt r3) + vout_out
let early = (v(ready) gt 0.5*m_vdd_v)*(bad_time gt 0)
let ready_early = vecmax(early)

wrdata pdpulse_wave.txt v(vout) v(ready) v(pd)

let hi = 0.5*m_vdd_v
let at_pulses = (m_bias_en gt hi) and (m_bias_hdr gt hi) and (m_ramp_hdr lt hi) and (m_ramp_ho lt hi) and (m_settle_ho gt hi) and (m_settle_ready lt hi)
let in_off = (m_off1_en lt hi) and (m_off2_en lt hi) and (m_off3_en lt hi) and (m_off2_hdr gt hi) and (m_off3_hdr gt hi)
let seq_ok = (abs(bias_a_us - 32) lt 0.2) and (abs(bias_b_us - 32) lt 0.2) and (abs(bias_c_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
echo "state: at_pulses = $&at_pulses in_off = $&in_off bias_us = $&bias_a_us $&bias_b_us $&bias_c_us settle_us = $&settle_us ready_end = $&m_ready_end vfinal = $&m_vfinal"
if at_pulses
  if in_off
    if seq_ok
      if m_ready_end gt hi
        echo "ready_early = $&ready_early"
        echo "wake_us = $&wake_us"
        echo "vfinal = $&m_vfinal"
      end
    end
  end
end
.endc
.end
