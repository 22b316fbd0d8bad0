* ----------------------------------------------------------------------------
* core.spice: frequency DAC and current-starved ring
* ----------------------------------------------------------------------------

.subckt core VDD VSS VRAIL RUN RUNB FREQ5 FREQ4 FREQ3 FREQ2 FREQ1 FREQ0
+ ISUM OUT OUTB
xdac  VDD VSS RUN RUNB FREQ5 FREQ4 FREQ3 FREQ2 FREQ1 FREQ0 ISUM IOSC dac
xring VRAIL VSS RUN IOSC OUT OUTB ring

* wire loads
cw_iosc IOSC VSS 10f
.ends core
