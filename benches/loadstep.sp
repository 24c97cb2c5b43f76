* loadstep: VOUT under a load step after READY, the whole regulator with its sequencer
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
.param tedge=1u
.param tstop={418u + 2*tedge}
.csparam tedge_s={tedge}
.csparam tstop={tstop}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pin drivers
* CLK stops two clocks after READY, or after 250 clocks with no READY. The step comes later.
Vclk clkraw 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u 250)
XCLK clkraw ready clkin soc_clock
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

* stepped load
* The load's share of iload follows VSTEP, and is zero on a dead rail as in rail_load. Each edge is a
* linear ramp over tedge, with 79 us at full load between them.
VSTEP step 0 pwl(0 0 260u 0 {260u + tedge} 1 {339u + tedge} 1 {339u + 2*tedge} 0)
BLS vout 0 I = {iload}*v(step)*min(max(v(vout)/0.5, 0), 1)

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* The regulator wakes with no load (PD falls at 10 us, READY by about 200 us at every corner). The
* load then steps from 0 to iload at 260 us and back 79 us after it is reached, each edge tedge (1 us
* in the sign-off rows, design review R8; at 1 us the steps end at 261 and 341 us). droop_mv is the
* fall of VOUT below its value before the step, peak_mv the rise above its final value after the step
* down, recovery_us the time from the step up until VOUT stays within 2% of its loaded value (the mean
* of the last 20 us at full load). vout_min_v and vout_max_v span both steps. The sequence is checked
* as in the wake bench (BIAS 32 clocks, READY 33 to 35 clocks after HANDOFF).
.control
set num_threads=1
save v(vout) v(ready) v(xclk.seen) v(vdd) v(step) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
stop when v(xclk.seen) > 0.6
tran 0.2u $&tstop
* the SoC has stopped the clock: its source and the edge guide fall silent, so their breakpoints end
delete all
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
alter @vguide[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
resume
let t_load0 = 319e-6 + tedge_s
let t_down = 339e-6 + tedge_s
let t_end0 = tstop - 20e-6
let t_vdd = tstop - 1e-6
meas tran m_t_ready when v(ready)=0.9 rise=1
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1
meas tran m_ready_step find v(ready) at=259u
meas tran m_vdd_v find v(vdd) at=$&t_vdd

* waveform for the datasheet, in the run folder
wrdata loadstep_wave.txt v(vout) v(ready) v(step)

meas tran m_v0 avg v(vout) from=250u to=259u
meas tran m_vload avg v(vout) from=$&t_load0 to=$&t_down
meas tran m_vend avg v(vout) from=$&t_end0 to=$&tstop
meas tran m_vmin min v(vout) from=259u to=$&tstop
meas tran m_vmax max v(vout) from=259u to=$&tstop
meas tran m_vmax_up max v(vout) from=$&t_down to=$&tstop
let droop_mv = (m_v0 - m_vmin)*1000
let peak_mv = (m_vmax_up - m_vend)*1000
let out_band = (abs(v(vout) - m_vload) gt 0.02*m_vload)*(time gt 260e-6)*(time lt t_down)
let recovery_us = (vecmax(out_band*time) - 260e-6)*1e6
let recovery_us = max(recovery_us, 0)
let vout_min_v = m_vmin
let vout_max_v = m_vmax
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
echo "state: tedge_s = $&tedge_s ready_at_step = $&m_ready_step v_before = $&m_v0 v_loaded = $&m_vload v_end = $&m_vend bias_us = $&bias_us settle_us = $&settle_us"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
if m_ready_step gt 0.5*m_vdd_v
  if m_v0 gt 0.9
    if seq_ok
      echo "droop_mv = $&droop_mv"
      echo "peak_mv = $&peak_mv"
      echo "recovery_us = $&recovery_us"
      echo "vout_min_v = $&vout_min_v"
      echo "vout_max_v = $&vout_max_v"
    end
  end
end
.endc
.end
