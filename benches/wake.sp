* wake: the whole regulator with its sequencer at transistor level. CLK 1 MHz; PD high from the
* start (the operating point is the powered-down state), PD falls at 10 us. wake_us is t(READY rises)
* minus t(PD falls), printed only when VOUT stays within 2% of its final value (the mean of the last
* 20 us of a 600 us run) from READY to the end (design review R1). overshoot_pct is the highest VOUT
* after PD falls over that final value. vout_pd_mv is VOUT just before PD falls; no figure unless it
* is above -10 mV (design review R6). The sequence is checked too, since a flip-flop of the kit's cells
* can flip in a too-long time step (notes/seq-first-cut.md): BIAS must last 32 clocks and READY must
* come 33 to 35 clocks after HANDOFF (two synchroniser stages, then N_SET = 32).
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.param iload=0
Vdd vdd 0 {vdd}
* CLK 1 MHz with 100 ps edges, as from the SoC's clock tree. With 2 ns edges the kit cells' flip-flops
* missed or added counts in ngspice (a whole clock edge fell into one time step; notes/seq-sim-miscount.md).
Vclk clk 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
Vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
XDUT vdd 0 vout pd clk ready retreg
XCL vout 0 rail_cap
XLD vout 0 rail_load
.control
save v(vout) v(ready) v(pd) v(vdd) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
tran 0.2u 600u
meas tran m_vout_pd find v(vout) at=9.9u
meas tran m_t_ready when v(ready)=0.9 rise=1
meas tran m_t_pd when v(pd)=0.9 fall=1
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1
meas tran m_vfinal avg v(vout) from=580u to=600u
meas tran m_vmax_ready max v(vout) from=m_t_ready to=600u
meas tran m_vmin_ready min v(vout) from=m_t_ready to=600u
meas tran m_vmax max v(vout) from=m_t_pd to=600u
meas tran m_ready_end find v(ready) at=599u
meas tran m_vdd_v find v(vdd) at=599u
let vout_pd_mv = m_vout_pd*1000
let wake_us = (m_t_ready - m_t_pd)*1e6
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
let dev_pct = 100*max(abs(m_vmax_ready - m_vfinal), abs(m_vfinal - m_vmin_ready))/m_vfinal
let overshoot_pct = max(100*(m_vmax - m_vfinal)/m_vfinal, 0)
echo "state: bias_us = $&bias_us settle_us = $&settle_us vout_pd_mv = $&vout_pd_mv ready_end = $&m_ready_end vfinal = $&m_vfinal dev_pct = $&dev_pct"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
if vout_pd_mv gt -10
  if m_ready_end gt 0.5*m_vdd_v
    if seq_ok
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
