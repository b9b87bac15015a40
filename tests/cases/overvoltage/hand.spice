* ----------------------------------------------------------------------------
* hand.spice   three devices with peaks worked out by hand
* ----------------------------------------------------------------------------
* Read with hand.txt through the instance "xdut in out vdd 0 pair". MID is
* the one inner net, and VSS goes to ground.

.subckt pair IN OUT VDD VSS
XN1 OUT IN  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP1 OUT IN  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN2 MID OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends pair
