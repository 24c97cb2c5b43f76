* powerup: first power-up of VDD with PD held high for T_POR
* -------------------------------------------------------------------------------------------------
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.include benches/drive.spice
.param iload=0
* T_POR as stated in the datasheet. VREF from 0 V reaches 0.5% of its final value about 45 ms after
* VDD at ss_1v62_0c, where the reference's current is tens of picoamperes into the 20 pF hold.
.param tpor=60m
.param trel={10u + tpor}
.param tstop={trel + 250u}
.csparam tpor={tpor}
.csparam trel={trel}
.csparam tstop={tstop}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdrv vdrv 0 pwl(0 0 10u {vdd})

* pin drivers
* CLK is held low until 5.5 us before PD falls (PD then falls with a falling clock edge, as in
* the wake bench) and stops two clocks after READY, or after 260 clocks. A 1 MHz clock over the
* milliseconds of T_POR would cost far more CPU than the whole wake, and with PD high the pin gate
* holds the sequencer's clock still in any case.
Vclk clkraw 0 pulse(0 {vdd} {trel - 5.5u} 0.1n 0.1n 0.4999u 1u 260)
XCLK clkraw ready clkin soc_clock
Vpd pdin 0 pwl(0 0 10u {vdd} {trel} {vdd} {trel + 0.1n} 0)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

* time-step guides
* Breakpoints 0.1, 0.4, 1.6 and 6.4 ns after each rising clock edge, as in the wake bench, so that
* no solver step spans an edge and the flip-flops' answer. The step ceiling is 50 us for the quiet
* milliseconds of T_POR; from 5 us before PD falls to the end, breakpoints every 0.2 us hold the
* steps to the wake bench's ceiling, because with steps of microseconds the loop's settling after
* READY came out wrong (VOUT's final value 0.74 and 1.13 V at ss_1v62_0c against 0.97 V). Those
* breakpoints come from a triangle with no two corners close together: ngspice starts the step after
* a breakpoint at a tenth of the gap to the next one, and a pulse with a 1 ns top cost 812 s of CPU
* at tt_1v80_27c against 610 s, with the same figures.
VGUIDE guide 0 pulse(0 1 {trel - 5.5u + 0.1n} 0.3n 4.8n 1.2n 1u 260)
VDENSE dense 0 pwl(0 0 0.2u 1 0.4u 0 r=0 td={trel - 5u})
* Breakpoints every 0.1 us while VDD ramps. One 1 us step at 1.2 us took the extracted bias's resistor
* string to kilovolts at tt_1v80_27c, and the run stopped at the first clock edge after T_POR.
VRAMPG rampg 0 pulse(0 1 0 0.1u 0.1u 1n 0.2001u 100)
* PD's falling edge gets its own guide, because the flip-flops can leave reset inside one long step
XGPD guide_pd pd_edge_guide t={trel}

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
XLD vout 0 rail_load

* initial state
* The flip-flops start from ngspice's own power-up state, not forced wrong. Forced by .ic (master
* and slave latches set, 0.4 V with VDD at 0 V), every run stopped with "timestep too small" when the
* header opened 34 us after PD fell; notes/powerup.md has the forced ramp, in which reset cleared
* every flip-flop while VDD rose.

* initial state of the solver
* The transient starts from every node at 0 V (uic), which is the circuit's true state with VDD at
* 0 V. An operating point at VDD = 0 V drove res_xhigh_po's model out of range in the extracted
* bias at tt_1v80_27c, and at ss_1v62_0c that start ended in "timestep too small" when the header
* opened 34 us after PD fell; from 0 V both runs go through.

* figures
* VDD and the SoC's PD driver ramp from 0 to the corner's supply in 10 us with PD high. PD is held
* high for T_POR (tpor) after VDD reaches its value, then falls. t_por_us is the time from VDD
* reaching its value to VREF staying within 0.5% of its final value (the mean of the last 20 us) and
* must come before PD falls. The run ends 250 us after PD falls, over 60 us after READY at every
* corner (READY 126 to 188 us after PD at ff_1v98_70c and ss_1v62_0c). ready_early is 1 if READY
* was ever above half the supply before VOUT stayed within 2% of its final value, else 0 (design
* review R7). VOUT must stay between the rails through the whole run, or the solver has left the
* circuit and no figure is printed.
.control
set num_threads=1
save v(vout) v(ready) v(xclk.seen) v(pd) v(vdd) v(xdut.xcore.vref) v(xdut.en_bias) v(xdut.hdr_b) v(xdut.handoff)
stop when v(xclk.seen) > 0.6
tran 50u $&tstop uic
* the SoC has stopped the clock: its source and the edge guide fall silent, so their breakpoints end
delete all
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
alter @vguide[pulse] = [ 0 0 0 1n 1n 1n 1u 1 ]
resume
meas tran m_t_pd when v(pd)=0.9 fall=1
meas tran m_t_ready when v(ready)=0.9 rise=1 td=$&trel
meas tran m_t_bias when v(xdut.en_bias)=0.9 rise=1 td=$&trel
meas tran m_t_ramp when v(xdut.hdr_b)=0.9 fall=1 td=$&trel
meas tran m_t_ho when v(xdut.handoff)=0.9 rise=1 td=$&trel
let tfinal = tstop - 20e-6
let tlast = tstop - 1e-6
meas tran m_vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran m_vref_final avg v(xdut.xcore.vref) from=$&tfinal to=$&tstop
meas tran m_vdd_v find v(vdd) at=$&tlast
meas tran m_ready_ramp max v(ready) from=0 to=10u
meas tran m_vout_max max v(vout) from=0 to=$&tstop
meas tran m_vout_min min v(vout) from=0 to=$&tstop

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
meas tran m_ready_end find v(ready) at=$&tlast
echo "state: tpor_us = $&tpor_us t_por_us = $&t_por_us ready_ramp_max = $&m_ready_ramp bias_us = $&bias_us settle_us = $&settle_us ready_end = $&m_ready_end vfinal = $&m_vfinal vref_final = $&m_vref_final vout_max = $&m_vout_max vout_min = $&m_vout_min"
let seq_ok = (abs(bias_us - 32) lt 0.2) and (settle_us gt 32.5) and (settle_us lt 35.5)
let rail_ok = (m_vout_max lt m_vdd_v + 0.1) and (m_vout_min gt -0.1)
if t_por_us lt tpor_us and rail_ok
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
