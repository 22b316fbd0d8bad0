* ----------------------------------------------------------------------------
* fixture.spice: supplies, drivers and loads around the Digwake macro
* ----------------------------------------------------------------------------
* Needs .param vdd vref trim freq tramp settled and an EN drive node en_drive.
* With settled=1 the supplies and codes start at their levels, so that the
* operating point at t=0 is the running macro; with settled=0 they ramp from
* zero over tramp.

* code bits
.param trim4 = {floor(trim/16)}
.param trim3 = {floor(trim/8)  - 2*floor(trim/16)}
.param trim2 = {floor(trim/4)  - 2*floor(trim/8)}
.param trim1 = {floor(trim/2)  - 2*floor(trim/4)}
.param trim0 = {trim           - 2*floor(trim/2)}
.param freq5 = {floor(freq/32)}
.param freq4 = {floor(freq/16) - 2*floor(freq/32)}
.param freq3 = {floor(freq/8)  - 2*floor(freq/16)}
.param freq2 = {floor(freq/4)  - 2*floor(freq/8)}
.param freq1 = {floor(freq/2)  - 2*floor(freq/4)}
.param freq0 = {freq           - 2*floor(freq/2)}

* supplies
* The drivers and the clock load have a supply of their own, so that the
* macro's current is read alone from vdd.
vdd   vdd   0 pwl(0 {vdd*settled} {tramp} {vdd})
vdrv  vdrv  0 pwl(0 {vdd*settled} {tramp} {vdd})

* reference
vref_source  vref_source 0 {vref}
rref         vref_source vref 5k

* code drivers
vtrim4 trim4_a 0 pwl(0 {vdd*trim4*settled} {tramp} {vdd*trim4})
vtrim3 trim3_a 0 pwl(0 {vdd*trim3*settled} {tramp} {vdd*trim3})
vtrim2 trim2_a 0 pwl(0 {vdd*trim2*settled} {tramp} {vdd*trim2})
vtrim1 trim1_a 0 pwl(0 {vdd*trim1*settled} {tramp} {vdd*trim1})
vtrim0 trim0_a 0 pwl(0 {vdd*trim0*settled} {tramp} {vdd*trim0})
vfreq5 freq5_a 0 pwl(0 {vdd*freq5*settled} {tramp} {vdd*freq5})
vfreq4 freq4_a 0 pwl(0 {vdd*freq4*settled} {tramp} {vdd*freq4})
vfreq3 freq3_a 0 pwl(0 {vdd*freq3*settled} {tramp} {vdd*freq3})
vfreq2 freq2_a 0 pwl(0 {vdd*freq2*settled} {tramp} {vdd*freq2})
vfreq1 freq1_a 0 pwl(0 {vdd*freq1*settled} {tramp} {vdd*freq1})
vfreq0 freq0_a 0 pwl(0 {vdd*freq0*settled} {tramp} {vdd*freq0})
xbuf_trim4 trim4_a 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_a 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_a 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2
xbuf_freq5 freq5_a 0 0 vdrv vdrv freq5 sky130_fd_sc_hd__buf_2
xbuf_freq4 freq4_a 0 0 vdrv vdrv freq4 sky130_fd_sc_hd__buf_2
xbuf_freq3 freq3_a 0 0 vdrv vdrv freq3 sky130_fd_sc_hd__buf_2
xbuf_freq2 freq2_a 0 0 vdrv vdrv freq2 sky130_fd_sc_hd__buf_2
xbuf_freq1 freq1_a 0 0 vdrv vdrv freq1 sky130_fd_sc_hd__buf_2
xbuf_freq0 freq0_a 0 0 vdrv vdrv freq0 sky130_fd_sc_hd__buf_2
xbuf_en    en_drive 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* macro
xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0
+    freq5 freq4 freq3 freq2 freq1 freq0 clk digwake

* clock load
xload clk 0 0 0 vdrv vdrv load_q sky130_fd_sc_hd__dfxtp_1
cload clk 0 50f
