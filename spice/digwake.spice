* ----------------------------------------------------------------------------
* digwake.spice: temperature-compensated 1 MHz clock macro
* ----------------------------------------------------------------------------

.subckt digwake VDD VSS VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ FREQ5 FREQ4 FREQ3 FREQ2 FREQ1 FREQ0 CLK

* bias
xptat VDD VSS RUN RUNB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ISUM IREG ptat
xctat VRAIL VSS RUN ISUM ctat

* rail
xregulator VDD VSS VREF RUN RUNB IREG VRAIL regulator

* oscillator
xcore VDD VSS VRAIL RUN RUNB FREQ5 FREQ4 FREQ3 FREQ2 FREQ1 FREQ0 ISUM OUT OUTB core
xshifter VDD VSS VREF OUT OUTB RUN CLKR PORB shifter

* wake-up gate
xgate VDD VSS EN PORB CLKR CLK RUN RUNB wake_gate

* wire loads
cw_isum  ISUM  VSS 20f
cw_ireg  IREG  VSS 10f
cw_vrail VRAIL VSS 35f
cw_out   OUT   VSS 5f
cw_outb  OUTB  VSS 5f
cw_clkr  CLKR  VSS 5f
cw_porb  PORB  VSS 5f
cw_run   RUN   VSS 20f
cw_runb  RUNB  VSS 20f
cw_clk   CLK   VSS 5f
.ends digwake
