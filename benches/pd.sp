* pd: supply current of the whole regulator with PD high (powered down) and no load, CLK running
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
Vpd pdin 0 {vdd}
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

XDUT vdd 0 vout pd clk ready bor retreg
XRX bor vdrv 0 pin_receiver
XCL vout 0 rail_cap
XLD vout 0 rail_load

* operating point guess
* The rail and the open bleeder string start at 0 V. From ngspice's own first guess the Newton
* iteration can drive res_xhigh_po's model out of range, an error that voids the run.
.nodeset v(vout)=0 v(xdut.xcore.xpass.rb1)=0 v(xdut.xcore.xpass.rb2)=0 v(xdut.xcore.xpass.rbs)=0
* Straight to gmin stepping: with the redrawn reference extracted, the plain Newton pass left a
* singular matrix on two nodes of the divider at tt_1v80_27c, 70 C, and the run stopped at the first
* clock edge (timestep too small).
.option noopiter

* figures
* at 1 MHz into the gated clock pin. The run starts from the powered-down operating point and the
* current is averaged over 20 to 60 us. Beside ipd_na: the sequencer's own current (iseq_na) and the
* reference's (iref_na) through their 0 V probes (design review R2, R4), and the state: READY low,
* header open (HDR_B high), VG pulled down, BOR low.
.control
set num_threads=1
save v(vout) v(ready) v(vdd) v(bor) v(xdut.hdr_b) v(xdut.xcore.vg) i(vdd) i(v.xdut.vpseq) i(v.xdut.xcore.vpref)
tran 0.1u 60u
meas tran m_idd avg i(vdd) from=20u to=60u
meas tran m_iseq avg i(v.xdut.vpseq) from=20u to=60u
meas tran m_iref avg i(v.xdut.xcore.vpref) from=20u to=60u
meas tran m_ready_max max v(ready) from=20u to=60u
meas tran m_hdrb_min min v(xdut.hdr_b) from=20u to=60u
meas tran m_vg_max max v(xdut.xcore.vg) from=20u to=60u
meas tran m_vdd_v find v(vdd) at=59u
meas tran m_bor_off max v(bor) from=20u to=60u
let ipd_na = -m_idd*1e9
let iseq_na = m_iseq*1e9
let iref_na = m_iref*1e9
echo "state: ready_max = $&m_ready_max hdrb_min = $&m_hdrb_min vg_max = $&m_vg_max bor_off = $&m_bor_off"
if m_ready_max lt 0.1*m_vdd_v
  if m_hdrb_min gt 0.9*m_vdd_v
    if (m_vg_max lt 0.05) and (m_bor_off lt 0.1*m_vdd_v)
      echo "ipd_na = $&ipd_na"
      echo "iseq_na = $&iseq_na"
      echo "iref_na = $&iref_na"
    end
  end
end
.endc
.end
