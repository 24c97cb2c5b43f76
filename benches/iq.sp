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

XDUT vdd 0 vout pd clk ready retreg
XCL vout 0 rail_cap
VLD vout voutl 0
XLD voutl 0 rail_load

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0

* figures
* The sequencer wakes it (PD falls at 10 us, CLK 1 MHz); the supply current less the load's own
* current (read through the 0 V probe VLD) is averaged over 360 to 400 us, with READY high over the
* whole window as the state proof. iq_uw is that current times VDD.
.control
set num_threads=1
save v(vout) v(ready) v(vdd) i(vdd) i(vld) i(v.xdut.vpseq)
tran 0.2u 400u
meas tran m_idd avg i(vdd) from=360u to=400u
meas tran m_iload_m avg i(vld) from=360u to=400u
meas tran m_iseq avg i(v.xdut.vpseq) from=360u to=400u
meas tran m_ready_min min v(ready) from=360u to=400u
meas tran m_vout avg v(vout) from=360u to=400u
meas tran m_vdd_v find v(vdd) at=399u
let iq_ua = (-m_idd - m_iload_m)*1e6
let iq_uw = iq_ua*m_vdd_v
let iseq_na = m_iseq*1e9
echo "state: ready_min = $&m_ready_min vout = $&m_vout"
if m_ready_min gt 0.5*m_vdd_v
  if m_vout gt 0.9
    echo "iq_uw = $&iq_uw"
    echo "iq_ua = $&iq_ua"
    echo "iseq_na = $&iseq_na"
    echo "vout = $&m_vout"
  end
end
.endc
.end
