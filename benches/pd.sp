* pd: supply current of the whole regulator with PD high (powered down) and no load, CLK running
* at 1 MHz into the gated clock pin. The run starts from the powered-down operating point and the
* current is averaged over 20 to 60 us. Beside ipd_na: the sequencer's own current (iseq_na) and the
* reference's (iref_na) through their 0 V probes (design review R2, R4), and the state: READY low,
* header open (HDR_B high), VG pulled down.
.include spice/retreg_core.spice
.include spice/retreg.spice
.include benches/rail.spice
.param iload=0
Vdd vdd 0 {vdd}
* CLK 1 MHz with 100 ps edges, as from the SoC's clock tree. With 2 ns edges the kit cells' flip-flops
* missed or added counts in ngspice (a whole clock edge fell into one time step; notes/seq-sim-miscount.md).
Vclk clk 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
Vpd pd 0 {vdd}
XDUT vdd 0 vout pd clk ready retreg
XCL vout 0 rail_cap
XLD vout 0 rail_load
.control
save v(vout) v(ready) v(vdd) v(xdut.hdr_b) v(xdut.xcore.vg) i(vdd) i(v.xdut.vpseq) i(v.xdut.xcore.vpref)
tran 0.1u 60u
meas tran m_idd avg i(vdd) from=20u to=60u
meas tran m_iseq avg i(v.xdut.vpseq) from=20u to=60u
meas tran m_iref avg i(v.xdut.xcore.vpref) from=20u to=60u
meas tran m_ready_max max v(ready) from=20u to=60u
meas tran m_hdrb_min min v(xdut.hdr_b) from=20u to=60u
meas tran m_vg_max max v(xdut.xcore.vg) from=20u to=60u
meas tran m_vdd_v find v(vdd) at=59u
let ipd_na = -m_idd*1e9
let iseq_na = m_iseq*1e9
let iref_na = m_iref*1e9
echo "state: ready_max = $&m_ready_max hdrb_min = $&m_hdrb_min vg_max = $&m_vg_max"
if m_ready_max lt 0.1*m_vdd_v
  if m_hdrb_min gt 0.9*m_vdd_v
    if m_vg_max lt 0.05
      echo "ipd_na = $&ipd_na"
      echo "iseq_na = $&iseq_na"
      echo "iref_na = $&iref_na"
    end
  end
end
.endc
.end
