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
