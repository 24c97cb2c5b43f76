* powerup: first power-up of VDD with PD high and the sequencer's registers forced wrong
* VDD and the SoC's PD driver ramp from 0 to the corner's supply in 10 us with PD high. PD is held
* high for T_POR (tpor) after VDD reaches its value, then falls. t_por_us is the time from VDD
* reaching its value to VREF staying within 0.5% of its final value (the mean of the last 20 us) and
* must come before PD falls. ready_early is 1 if READY was ever above half the supply before VOUT
* stayed within 2% of its final value, else 0 (design review R7).
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
* T_POR as stated in the datasheet: VREF from 0 V takes milliseconds at ss_1v62_0c (20 pF hold).
.param tpor=15m
.param trel={10u + tpor}
.param tstop={trel + 420u}
.csparam tpor={tpor}
.csparam trel={trel}
.csparam tstop={tstop}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdrv vdrv 0 pwl(0 0 10u {vdd})

* pin drivers
* CLK is held low until 5 us before PD falls. A 1 MHz clock over the milliseconds of T_POR would cost
* far more CPU than the whole wake, and with PD high the pin gate holds the sequencer's clock still.
Vclk clkin 0 pulse(0 {vdd} {trel - 5u} 0.1n 0.1n 0.4999u 1u)
Vpd pdin 0 pwl(0 0 10u {vdd} {trel} {vdd} {trel + 0.1n} 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

XDUT vdd 0 vout pd clk ready retreg
XCL vout 0 rail_cap
XLD vout 0 rail_load

* wrong initial state
* Every flip-flop starts with its master and slave latches on the side that reset clears (Q high),
* and the clock gate's latch closed. The forced level is 0.4 V, below junction turn-on with VDD at
* 0 V, so the imbalance lasts into the supply ramp, where the latches resolve.
.ic v(xdut.xseq.xdfrtp_1_en_bld.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_en_bld.a_543_47)=0 v(xdut.xseq.xdfrtp_1_en_bld.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_en_bld.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_en_ss.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_en_ss.a_543_47)=0 v(xdut.xseq.xdfrtp_1_en_ss.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_en_ss.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_ready.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_ready.a_543_47)=0 v(xdut.xseq.xdfrtp_1_ready.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_ready.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_cnt_q_0.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_0.a_543_47)=0 v(xdut.xseq.xdfrtp_1_cnt_q_0.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_0.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_cnt_q_1.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_1.a_543_47)=0 v(xdut.xseq.xdfrtp_1_cnt_q_1.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_1.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_cnt_q_2.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_2.a_543_47)=0 v(xdut.xseq.xdfrtp_1_cnt_q_2.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_2.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_cnt_q_3.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_3.a_543_47)=0 v(xdut.xseq.xdfrtp_1_cnt_q_3.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_3.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_cnt_q_4.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_4.a_543_47)=0 v(xdut.xseq.xdfrtp_1_cnt_q_4.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_cnt_q_4.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_ho_q.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_ho_q.a_543_47)=0 v(xdut.xseq.xdfrtp_1_ho_q.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_ho_q.a_1283_21)=0
.ic v(xdut.xseq.xdfrtp_1_sync_q.a_761_289)=0.4 v(xdut.xseq.xdfrtp_1_sync_q.a_543_47)=0 v(xdut.xseq.xdfrtp_1_sync_q.a_1108_47)=0.4 v(xdut.xseq.xdfrtp_1_sync_q.a_1283_21)=0
.ic v(xdut.xseq.xu_clkgate.a_642_307)=0 v(xdut.xseq.xu_clkgate.a_476_413)=0.4

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

.control
set num_threads=1
save v(vout) v(ready) v(pd) v(vdd) v(xdut.xcore.vref) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
tran 0.2u $&tstop
meas tran m_t_pd when v(pd)=0.9 fall=1
meas tran m_t_ready when v(ready)=0.9 rise=1
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1
let tfinal = tstop - 20e-6
meas tran m_vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran m_vref_final avg v(xdut.xcore.vref) from=$&tfinal to=$&tstop
meas tran m_vdd_v find v(vdd) at=$&tstop

* last times outside the bands, from the saved vectors
let vref_out = abs(v(xdut.xcore.vref) - m_vref_final) gt 0.005*m_vref_final
let t_vref_in = vecmax(vref_out*(time lt trel)*time)
let vout_out = abs(v(vout) - m_vfinal) gt 0.02*m_vfinal
let t_vout_in = vecmax(vout_out*time)
let early = (v(ready) gt 0.5*m_vdd_v)*(time lt t_vout_in)
let ready_early = vecmax(early)
let t_por_us = (t_vref_in - 10e-6)*1e6
let tpor_us = tpor*1e6
let wake_us = (m_t_ready - m_t_pd)*1e6
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
meas tran m_ready_end find v(ready) at=$&tstop
echo "state: tpor_us = $&tpor_us bias_us = $&bias_us settle_us = $&settle_us ready_end = $&m_ready_end vfinal = $&m_vfinal vref_final = $&m_vref_final"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
if t_por_us lt tpor_us
  if m_ready_end gt 0.5*m_vdd_v
    if seq_ok
      echo "t_por_us = $&t_por_us"
      echo "wake_us = $&wake_us"
      echo "ready_early = $&ready_early"
    end
  end
end
.endc
.end
