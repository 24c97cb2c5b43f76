*------------------------------------------------------------------------------
* drive.spice  SoC driver for the CLK and PD pins
*------------------------------------------------------------------------------
* A kit buffer on its own supply VDRV, so that its current stays out of the macro's supply current,
* with the route to the pin as 20 fF.
.subckt pin_drive IN OUT VDRV VSS
XB IN VSS VSS VDRV VDRV OUT sky130_fd_sc_hd__buf_2
CW OUT VSS 20f
.ends pin_drive
