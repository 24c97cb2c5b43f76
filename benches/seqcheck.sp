* seqcheck: the sequencer's RTL co-simulated with the model of retreg_core
* Included by the run deck that scripts/seq_check.sh writes, after the corner's header, the kit
* cells, the model's card (retreg_fit) with its fitted parameters and the compiled model, the pin
* driver and rail, the PD source VPD into node pdin (joined to the RTL stimulus's pd_request, or a
* seeded PWL), and the run's length (run_step, run_stop). It runs in the run folder, where the
* script has put the compiled RTL with its stimulus (sequencer.vvp). The run ends at run_stop or
* when the stimulus raises DONE. The stimulus's DIP pulls VOUT to 50 mV below the model's V_BO.
.param iload=5e-4
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

*---------------------------------------------------------------------------------------------------
* Pins
*---------------------------------------------------------------------------------------------------
Vclk clkin 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)
* rises a quarter period after each CLK edge and falls 200 ns later, for the stimulus's timing only
Vquarter quarter 0 pulse(0 {vdd} 0.75u 0.1n 0.1n 0.1999u 0.5u)
XDCLK clkin clk vdrv 0 pin_drive
XDPD pdin pd vdrv 0 pin_drive

*---------------------------------------------------------------------------------------------------
* Sequencer RTL and its stimulus in Icarus
*---------------------------------------------------------------------------------------------------
* Thresholds at half the supply with 1 mV of band. Bridge and co-simulation delays are set here
* because XSPICE's default is 1 ns on each: the output delay is about dfrtp_1's clock to Q, the
* edges about an inv_1's.
.model to_logic adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1e-11 fall_delay=1e-11)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-10 t_fall=1e-10)
.model rtl d_cosim(simulation="ivlng" sim_args=["sequencer.vvp"] delay=3e-10)
ATOLOGIC [clk pd handoff quarter bor] [clk_d pd_d handoff_d quarter_d bor_d] to_logic
ARTL [clk_d pd_d handoff_d quarter_d bor_d]
+ [en_bias_d en_amp_d en_ss_d ramp_rst_d hdr_b_d en_bld_d ready_d pdout_d done_d dip_d] rtl
ATOVOLTS [en_bias_d en_amp_d en_ss_d ramp_rst_d hdr_b_d en_bld_d ready_d pdout_d done_d dip_d]
+ [en_bias en_amp en_ss ramp_rst hdr_b en_bld ready pd_request done dip] to_volts

*---------------------------------------------------------------------------------------------------
* Model of retreg_core, rail and load
*---------------------------------------------------------------------------------------------------
* CLR is tied to HDR_B, FB joins INN through a 0 V source and READY arms the detector, as in retreg
NCORE vdd 0 vout fb inn en_bias en_amp en_ss ramp_rst hdr_b hdr_b en_bld handoff ready bor retreg_fit
VFB fb inn 0
XCL vout 0 rail_cap
XLD vout 0 rail_load
* route to the processor's input, with the input's gate
CBOR bor 0 55f

*---------------------------------------------------------------------------------------------------
* Brown-out dip
*---------------------------------------------------------------------------------------------------
* V_BO from the fitted card: (VREF + the comparator's offset) / k_bo. The switch's 1 ohm holds VOUT
* within a few millivolts of the sink while the follower, its gate slewing up, drives it.
.param dip_level={(retreg_vref0 + retreg_k_line*(vdd - 1.8) + retreg_v_bor)/retreg_k_bo - 0.05}
VSINK sink 0 {dip_level}
SDIP vout sink dip 0 dip_switch
.model dip_switch sw(vt={0.5*vdd} vh=0.1 ron=1 roff=1e12)

.control
set num_threads=1
save v(vout) v(done) v(bor)
stop when v(done) > 1.4
tran $run_step $run_stop 0 100n
eprvcd clk_d pd_d handoff_d en_bias_d en_amp_d en_ss_d ramp_rst_d hdr_b_d en_bld_d ready_d done_d
+ bor_d dip_d > events.vcd
linearize v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata vout.txt v(vout)
.endc
.end
