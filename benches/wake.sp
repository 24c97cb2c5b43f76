* wake: PD release to READY of the whole regulator with its sequencer
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* pin drivers
* CLK stops two clocks after READY, or after 260 clocks, past the row's 250 us, with no READY.
Vclk clkraw 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u 260)
XCLK clkraw ready clkin soc_clock
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

* time-step guide
* Breakpoints 0.1, 0.4, 1.6 and 6.4 ns after each rising clock edge, from a source that connects to
* nothing. Without them ngspice can take one step across an edge and the flip-flops' answer, and the
* counter then misses or adds counts (BIAS 44 clocks at tt_1v80_27c). The flip-flops act on the
* rising edge only, so the falling edge needs no guide.
VGUIDE guide 0 pulse(0 1 0.5001u 0.3n 4.8n 1.2n 1u 250)
* PD's falling edge gets its own guide, because the flip-flops can leave reset inside one long step
XGPD guide_pd pd_edge_guide t=10u

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
XLD vout 0 rail_load

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* CLK 1 MHz; PD high from the start (the operating point is the powered-down state), PD falls at
* 10 us. wake_us is t(READY rises) minus t(PD falls), printed only when VOUT stays within 2% of its
* final value (the mean of the last 20 us of a 400 us run) from READY to the end (design review R1),
* and only when BOR stayed low through the whole run (bor_off before PD falls, bor_on in ON).
* overshoot_pct is the highest VOUT after PD falls over that final value. vout_pd_mv is VOUT just
* before PD falls; no figure unless it is above -10 mV (design review R6). The sequence is checked
* too: BIAS must last 32 clocks and READY must come 33 to 35 clocks after HANDOFF (two synchroniser
* stages, then N_SET = 32), so a miscount in the simulator is never taken for a wake time.
.control
set num_threads=1
save v(vout) v(ready) v(xclk.seen) v(pd) v(vdd) v(bor) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
stop when v(xclk.seen) > 0.6
tran 0.2u 400u
* the SoC has stopped the clock: its source and the edge guide fall silent, so their breakpoints end
delete all
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
alter @vguide[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
resume
meas tran m_vout_pd find v(vout) at=9.9u
meas tran m_t_ready when v(ready)=0.9 rise=1
meas tran m_t_pd when v(pd)=0.9 fall=1
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1
meas tran m_vfinal avg v(vout) from=380u to=400u
meas tran m_vmax_ready max v(vout) from=m_t_ready to=400u
meas tran m_vmin_ready min v(vout) from=m_t_ready to=400u
meas tran m_vmax max v(vout) from=m_t_pd to=400u
meas tran m_ready_end find v(ready) at=399u
meas tran m_vdd_v find v(vdd) at=399u
meas tran m_bor_off max v(bor) from=0 to=m_t_pd
meas tran m_bor_on max v(bor) from=m_t_ready to=400u
meas tran m_bor_max max v(bor) from=0 to=400u

* waveform for the datasheet, in the run folder
wrdata wake_wave.txt v(vout) v(ready) v(pd)

let vout_pd_mv = m_vout_pd*1000
let wake_us = (m_t_ready - m_t_pd)*1e6
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
let dev_pct = 100*max(abs(m_vmax_ready - m_vfinal), abs(m_vfinal - m_vmin_ready))/m_vfinal
let overshoot_pct = max(100*(m_vmax - m_vfinal)/m_vfinal, 0)
echo "state: bias_us = $&bias_us settle_us = $&settle_us vout_pd_mv = $&vout_pd_mv ready_end = $&m_ready_end vfinal = $&m_vfinal dev_pct = $&dev_pct bor_off = $&m_bor_off bor_on = $&m_bor_on bor_max = $&m_bor_max"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
if vout_pd_mv gt -10
  if m_ready_end gt 0.5*m_vdd_v
    if seq_ok and (m_bor_max lt 0.5*m_vdd_v)
      if dev_pct lt 2
        echo "wake_us = $&wake_us"
        echo "overshoot_pct = $&overshoot_pct"
        echo "vout_pd_mv = $&vout_pd_mv"
        echo "vfinal = $&m_vfinal"
        echo "settle_us = $&settle_us"
      end
    end
  end
end
.endc
.end
