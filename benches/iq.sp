* iq: quiescent power of the whole regulator, regulating in ON, at iload (no load for the row).
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pin drivers
Vclk clkin 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

* time-step guides
* Breakpoints after each rising clock edge and through PD's falling edge, as in the wake bench, so
* that no solver step spans an edge and the flip-flops' answer.
VGUIDE guide 0 pulse(0 1 0.5001u 0.3n 4.8n 1.2n 1u 250)
XGPD guide_pd pd_edge_guide t=10u

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
VLD vout voutl 0
XLD voutl 0 rail_load

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* The sequencer wakes it (PD falls at 10 us, CLK 1 MHz); the supply current less the load's own
* current (read through the 0 V probe VLD) is averaged over 240 to 280 us, with READY high over the
* whole window as the state proof. iq_uw is that current times VDD. The sequence is checked as in the
* wake bench (BIAS 32 clocks, READY 33 to 35 clocks after HANDOFF), and BOR must stay low in ON.
* Against a 400 us run averaged over 360 to 400 us, iq_uw moved from 8.842 to 8.845 uW at
* tt_1v80_27c, and the run took 821 s of CPU against 1135 s.
.control
set num_threads=1
save v(vout) v(ready) v(vdd) v(bor) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff) i(vdd) i(vld) i(v.xdut.vpseq)
tran 0.2u 280u
meas tran m_t_ready when v(ready)=0.9 rise=1
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1
meas tran m_idd avg i(vdd) from=240u to=280u
meas tran m_iload_m avg i(vld) from=240u to=280u
meas tran m_iseq avg i(v.xdut.vpseq) from=240u to=280u
meas tran m_ready_min min v(ready) from=240u to=280u
meas tran m_vout avg v(vout) from=240u to=280u
meas tran m_vdd_v find v(vdd) at=279u
meas tran m_bor_off max v(bor) from=0 to=10u
meas tran m_bor_on max v(bor) from=m_t_ready to=280u
let iq_ua = (-m_idd - m_iload_m)*1e6
let iq_uw = iq_ua*m_vdd_v
let iseq_na = m_iseq*1e9
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
echo "state: ready_min = $&m_ready_min vout = $&m_vout bias_us = $&bias_us settle_us = $&settle_us bor_off = $&m_bor_off bor_on = $&m_bor_on"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
if m_ready_min gt 0.5*m_vdd_v
  if m_vout gt 0.9
    if seq_ok and (m_bor_on lt 0.5*m_vdd_v)
      echo "iq_uw = $&iq_uw"
      echo "iq_ua = $&iq_ua"
      echo "iseq_na = $&iseq_na"
      echo "vout = $&m_vout"
    end
  end
end
.endc
.end
