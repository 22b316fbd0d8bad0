dac bench: frequency steps of the core at each binary carry
* ----------------------------------------------------------------------------
* dac.sp: DAC carries and span on the core
* ----------------------------------------------------------------------------
* The core runs from a 1.2 V rail and a 3.36 uA summing current, which stand
* in for the regulator and the bias blocks. Codes step every 14 us; each
* frequency is the mean of five periods after 6 us, because a switched group
* kicks the DAC's gate line, which recovers with a time constant near 0.7 us.

.include spice/core.spice

* supplies
vdd   vdd   0 pwl(0 0 2u {vdd})
vdrv  vdrv  0 pwl(0 0 2u {vdd})
vrail vrail 0 pwl(0 0 2u 1.2)

* bias
isum  isum  0 pwl(0 0 3u 0 3.001u 3.36u)

* run control and codes through kit buffers
vrun  run_a  0 pwl(0 0 3u 0 3.001u {vdd})
vrunb runb_a 0 pwl(0 0 2u {vdd} 3u {vdd} 3.001u 0)
xbuf_run  run_a  0 0 vdrv vdrv run  sky130_fd_sc_hd__buf_2
xbuf_runb runb_a 0 0 vdrv vdrv runb sky130_fd_sc_hd__buf_2
vfreq5 freq5_a 0 pwl(0 0 152u 0 152.001u {vdd})
vfreq4 freq4_a 0 pwl(0 0 124u 0 124.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd})
vfreq3 freq3_a 0 pwl(0 0 96u 0 96.001u {vdd} 124u {vdd} 124.001u 0 138u 0 138.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd})
vfreq2 freq2_a 0 pwl(0 0 68u 0 68.001u {vdd} 96u {vdd} 96.001u 0 110u 0 110.001u {vdd} 124u {vdd} 124.001u 0 138u 0 138.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd})
vfreq1 freq1_a 0 pwl(0 0 40u 0 40.001u {vdd} 68u {vdd} 68.001u 0 82u 0 82.001u {vdd} 96u {vdd} 96.001u 0 110u 0 110.001u {vdd} 124u {vdd} 124.001u 0 138u 0 138.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd})
vfreq0 freq0_a 0 pwl(0 0 26u 0 26.001u {vdd} 40u {vdd} 40.001u 0 54u 0 54.001u {vdd} 68u {vdd} 68.001u 0 82u 0 82.001u {vdd} 96u {vdd} 96.001u 0 110u 0 110.001u {vdd} 124u {vdd} 124.001u 0 138u 0 138.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd})
xbuf_freq5 freq5_a 0 0 vdrv vdrv freq5 sky130_fd_sc_hd__buf_2
xbuf_freq4 freq4_a 0 0 vdrv vdrv freq4 sky130_fd_sc_hd__buf_2
xbuf_freq3 freq3_a 0 0 vdrv vdrv freq3 sky130_fd_sc_hd__buf_2
xbuf_freq2 freq2_a 0 0 vdrv vdrv freq2 sky130_fd_sc_hd__buf_2
xbuf_freq1 freq1_a 0 0 vdrv vdrv freq1 sky130_fd_sc_hd__buf_2
xbuf_freq0 freq0_a 0 0 vdrv vdrv freq0 sky130_fd_sc_hd__buf_2

* core, loaded by a level shifter as in the macro
xcore vdd 0 vrail run runb freq5 freq4 freq3 freq2 freq1 freq0 isum out outb core
xshifter vdd 0 out outb run clkr porb shifter

.control
set num_threads=1
save v(out)
tran 2n 180u 0 10n

* frequencies
meas tran ta_0 when v(out)=0.6 rise=1 td=18u
meas tran tb_0 when v(out)=0.6 rise=6 td=18u
let f_0 = 5/(tb_0 - ta_0)
meas tran ta_1 when v(out)=0.6 rise=1 td=32u
meas tran tb_1 when v(out)=0.6 rise=6 td=32u
let f_1 = 5/(tb_1 - ta_1)
meas tran ta_2 when v(out)=0.6 rise=1 td=46u
meas tran tb_2 when v(out)=0.6 rise=6 td=46u
let f_2 = 5/(tb_2 - ta_2)
meas tran ta_3 when v(out)=0.6 rise=1 td=60u
meas tran tb_3 when v(out)=0.6 rise=6 td=60u
let f_3 = 5/(tb_3 - ta_3)
meas tran ta_4 when v(out)=0.6 rise=1 td=74u
meas tran tb_4 when v(out)=0.6 rise=6 td=74u
let f_4 = 5/(tb_4 - ta_4)
meas tran ta_7 when v(out)=0.6 rise=1 td=88u
meas tran tb_7 when v(out)=0.6 rise=6 td=88u
let f_7 = 5/(tb_7 - ta_7)
meas tran ta_8 when v(out)=0.6 rise=1 td=102u
meas tran tb_8 when v(out)=0.6 rise=6 td=102u
let f_8 = 5/(tb_8 - ta_8)
meas tran ta_15 when v(out)=0.6 rise=1 td=116u
meas tran tb_15 when v(out)=0.6 rise=6 td=116u
let f_15 = 5/(tb_15 - ta_15)
meas tran ta_16 when v(out)=0.6 rise=1 td=130u
meas tran tb_16 when v(out)=0.6 rise=6 td=130u
let f_16 = 5/(tb_16 - ta_16)
meas tran ta_31 when v(out)=0.6 rise=1 td=144u
meas tran tb_31 when v(out)=0.6 rise=6 td=144u
let f_31 = 5/(tb_31 - ta_31)
meas tran ta_32 when v(out)=0.6 rise=1 td=158u
meas tran tb_32 when v(out)=0.6 rise=6 td=158u
let f_32 = 5/(tb_32 - ta_32)
meas tran ta_63 when v(out)=0.6 rise=1 td=172u
meas tran tb_63 when v(out)=0.6 rise=6 td=172u
let f_63 = 5/(tb_63 - ta_63)

* carries, span
let step_pct_0  = 100*(f_1/f_0 - 1)
let step_pct_1  = 100*(f_2/f_1 - 1)
let step_pct_3  = 100*(f_4/f_3 - 1)
let step_pct_7  = 100*(f_8/f_7 - 1)
let step_pct_15 = 100*(f_16/f_15 - 1)
let step_pct_31 = 100*(f_32/f_31 - 1)
let span_low_pct  = 100*(f_0/f_32 - 1)
let span_high_pct = 100*(f_63/f_32 - 1)
let freq_mhz_code32 = f_32/1e6
echo "step_pct = $&step_pct_0"
echo "step_pct = $&step_pct_1"
echo "step_pct = $&step_pct_3"
echo "step_pct = $&step_pct_7"
echo "step_pct = $&step_pct_15"
echo "step_pct = $&step_pct_31"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "freq_mhz_code32 = $&freq_mhz_code32"
.endc
.end
