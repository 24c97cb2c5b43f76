* powerup: first power-up of VDD and the first wake
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
* first power-up: VDD from 0 V in 10 us, PD released 1 ms after VDD reaches its value
.param tpor=1m
.param trel={10u + tpor}
.param tstop={trel + 250u}
.csparam tpor_s={tpor}
.csparam trel={trel}
.csparam tstop={tstop}
.csparam vdd_v={vdd}

* supplies and pins
* The operating point, with VDD at its value and PD high, is the powered-down state from which an
* ordinary wake starts. The transient then ramps VDD from 0 V.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vdrv vdrv 0 dc {vdd} pwl(0 0 10u {vdd})
* CLK is held low until 5.5 us before PD falls, so that PD falls with a falling clock edge, as in the
* wake bench, and stops two clocks after READY. A 1 MHz clock through the millisecond with PD high
* would cost far more CPU than the wake, and the pin gate holds the sequencer's clock still then.
Vclk clkraw 0 pulse(0 {vdd} {trel - 5.5u} 0.1n 0.1n 0.4999u 1u 260)
XCLK clkraw ready clkin soc_clock
Vpd pdin 0 dc {vdd} pwl(0 0 10u {vdd} {trel} {vdd} {trel + 0.1n} 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

* time-step guides
* Breakpoints 0.1, 0.4, 1.6 and 6.4 ns after each rising clock edge, as in the wake bench, and
* through PD's edge. The step ceiling is 50 us for the quiet millisecond with PD high, then
* breakpoints every 0.2 us from 5 us before PD falls, because with steps of microseconds the loop's
* settling after READY came out wrong (notes/powerup.md). They come from a triangle with no two
* corners close together, which costs far less CPU than a pulse with a 1 ns top.
VGUIDE guide 0 pulse(0 1 {trel - 5.5u + 0.1n} 0.3n 4.8n 1.2n 1u 260)
VDENSE dense 0 pwl(0 0 0.2u 1 0.4u 0 r=0 td={trel - 5u})
* Breakpoints every 0.1 us while VDD ramps. One 1 us step at 1.2 us took the extracted bias's resistor
* string to kilovolts at tt_1v80_27c.
VRAMPG rampg 0 pulse(0 1 0 0.1u 0.1u 1n 0.2001u 100)
XGPD guide_pd pd_edge_guide t={trel}

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
XLD vout 0 rail_load

* operating point guess, as in the wake bench
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* The first power-up starts from every node at 0 V (uic), the circuit's true state with VDD at 0 V,
* with PD high while VDD ramps and the flip-flops in ngspice's own power-up state. PD falls tpor
* after VDD reaches its value. VOUT's final value (vfinal) is the one the loop holds once the hold
* has reached the operating point's VREF: VOUT at the end of the run scaled by VREF at the operating
* point over VREFH at the end. An ordinary wake ends within its own kicks of that value.
* ready_err_pct is the largest distance of VOUT from vfinal while READY is above half the supply,
* over the whole run, in percent of vfinal. first_wake_us is PD's fall to READY. BIAS must last 32
* clocks and READY come 33 to 35 clocks after HANDOFF, READY must be high at the end, the operating
* point must be the powered-down state, and VOUT must stay between the rails, or no figure is
* printed.
.control
set num_threads=1
save v(vout) v(ready) v(xclk.seen) v(pd) v(vdd) v(xdut.xcore.vref) v(xdut.xcore.vrefh) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
op
let vref_op = v(xdut.xcore.vrefh)
let ready_op = v(ready)
let hdr_op = v(xdut.hdr_b)
let off_ok = (ready_op lt 0.1*vdd_v) and (hdr_op gt 0.9*vdd_v)
set vref_op = "$&vref_op"
set off_ok = "$&off_ok"
echo "state: operating point vrefh = $&vref_op ready = $&ready_op hdr_b = $&hdr_op"

stop when v(xclk.seen) > 0.6
tran 50u $&tstop uic
* the SoC has stopped the clock: its source and the edge guide fall silent, so their breakpoints end
delete all
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
alter @vguide[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
resume
let vref_op = $vref_op
let tfinal = tstop - 20e-6
let tlast = tstop - 1e-6
meas tran m_t_pd when v(pd)=0.9 fall=1 td=$&trel
meas tran m_t_ready when v(ready)=0.9 rise=1 td=$&trel
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1 td=$&trel
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1 td=$&trel
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1 td=$&trel
meas tran m_vout_ready find v(vout) at=m_t_ready
meas tran m_vrefh_ready find v(xdut.xcore.vrefh) at=m_t_ready
meas tran m_vref_pd find v(xdut.xcore.vref) at=$&trel
meas tran m_vrefh_pd find v(xdut.xcore.vrefh) at=$&trel
meas tran m_vout_end avg v(vout) from=$&tfinal to=$&tstop
meas tran m_vrefh_end avg v(xdut.xcore.vrefh) from=$&tfinal to=$&tstop
meas tran m_vdd_v find v(vdd) at=$&tlast
meas tran m_ready_end find v(ready) at=$&tlast
meas tran m_ready_ramp max v(ready) from=0 to=$&trel
meas tran m_vout_max max v(vout) from=0 to=$&tstop
meas tran m_vout_min min v(vout) from=0 to=$&tstop
let vfinal = m_vout_end*vref_op/m_vrefh_end
let first_wake_us = (m_t_ready - m_t_pd)*1e6
let bias_us = (m_t_ramp - m_t_bias)*1e6
let settle_us = (m_t_ready - m_t_ho)*1e6
let err_ready_pct = 100*(m_vout_ready - vfinal)/vfinal
let ready_on = v(ready) gt 0.5*m_vdd_v
let ready_err_pct = vecmax(100*abs(v(vout) - vfinal)/vfinal*ready_on)
echo "state: tpor_s = $&tpor_s bias_us = $&bias_us settle_us = $&settle_us ready_end = $&m_ready_end ready_ramp_max = $&m_ready_ramp vref_at_pd = $&m_vref_pd vrefh_at_pd = $&m_vrefh_pd vrefh_at_ready = $&m_vrefh_ready vout_at_ready = $&m_vout_ready err_at_ready_pct = $&err_ready_pct vout_end = $&m_vout_end vrefh_end = $&m_vrefh_end vout_max = $&m_vout_max vout_min = $&m_vout_min"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
let rail_ok = (m_vout_max lt m_vdd_v + 0.1) and (m_vout_min gt -0.1)
if $off_ok and seq_ok and rail_ok
  if m_ready_end gt 0.5*m_vdd_v
    echo "first_wake_us = $&first_wake_us"
    echo "ready_err_pct = $&ready_err_pct"
    echo "vfinal = $&vfinal"
  end
end
.endc
.end
