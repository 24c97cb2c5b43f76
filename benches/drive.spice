*------------------------------------------------------------------------------
* drive.spice  SoC driver for the CLK and PD pins
*------------------------------------------------------------------------------
* A kit buffer on its own supply VDRV, so that its current stays out of the macro's supply current,
* with the route to the pin as 20 fF.
.subckt pin_drive IN OUT VDRV VSS
XB IN VSS VSS VDRV VDRV OUT sky130_fd_sc_hd__buf_2
CW OUT VSS 20f
.ends pin_drive

* Time-step guide for a PD edge at time t: breakpoints every 0.025 ns from 7 ns before the edge to
* 7 ns after it, from a source on a node of its own. Without them one 2.4 ns step across PD's
* falling edge let two flip-flops leave reset at ss_1v62_0c with no clock edge (notes/pd-edges.md).
.subckt pd_edge_guide NODE t=10u
VG NODE 0 pulse(0 1 {t - 7n} 0.025n 0.025n 0 0.05n 280)
.ends pd_edge_guide

* The processor's input on the BOR pin: a kit inverter on the driver's supply, behind 50 fF of route
.subckt pin_receiver IN VDRV VSS
CW IN VSS 50f
XR IN VSS VSS VDRV VDRV OUT sky130_fd_sc_hd__inv_1
.ends pin_receiver

* SoC clock, stopped once the SoC has seen READY
* READY is read through a buffer scaled to 0 to 1 V, so that the pin carries no load, and an RC of
* 3.97 us crosses 0.5 V 2.75 us later (RC ln 2), so that the gate closes in the middle of a low phase
* two rising edges after READY. In ON the sequencer gates its own clock. A bench that stops its run
* once SEEN passes 0.6 V can then silence the clock's source and the edge guides, which cost most of
* its CPU, with no change at the pin.
.subckt soc_clock RAW READY OUT
ESEEN seen_in 0 READY 0 {1/vdd}
RSEEN seen_in seen 1meg
CSEEN seen 0 3.97p
BGATE OUT 0 v = v(RAW)*(v(seen) < 0.5 ? 1 : 0)
.ends soc_clock
