dac bench: frequency steps of the core at each binary carry
* ----------------------------------------------------------------------------
* dac.sp: DAC carries and span on the core, fed by the macro's bias blocks
* ----------------------------------------------------------------------------
* The core takes ISUM from the macro's own ptat and ctat at TRIM 16 and runs
* from the regulator's rail. Each code starts from the running operating
* point, with the first ring node pulled low so that the ring starts at
* once. A step compares neighbouring codes, whose start transients match
* period by period, so each code's frequency for the steps is the mean of
* the two periods from the second ring rise, which gives every step within
* 0.005 points of the mean of four periods at tt, ss_cold and ff_hot, on the
* schematic and on the extracted core. The span codes 0, 32 and 63 are also
* read as the mean of two periods after 3 us. The codes run in rising order,
* and each window ends four periods of the code before, or 3 us and three of
* them at a span code, with 5% room. The first code runs 9 us, which holds
* both for any frequency above 0.53 MHz. A code that shows too few rises
* runs again with the full 13 us window, which holds them above 0.32 MHz. A
* mismatch sample is judged on the steps alone, so it runs no span window
* and skips code 63.

.param freq = 32
.param freq5 = {floor(freq/32)}
.param freq4 = {floor(freq/16) - 2*floor(freq/32)}
.param freq3 = {floor(freq/8)  - 2*floor(freq/16)}
.param freq2 = {floor(freq/4)  - 2*floor(freq/8)}
.param freq1 = {floor(freq/2)  - 2*floor(freq/4)}
.param freq0 = {freq           - 2*floor(freq/2)}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}
vref_source vref_source 0 {vref}
rref  vref_source vref 5k

* ---------------------------------------------------------------- mismatch flag
* The kit's mismatch switch as a source, so that the control block can read
* whether this run is a mismatch sample.
vsample sample 0 {MC_MM_SWITCH}

* ---------------------------------------------------------------- drivers
vrun   run_a   0 {vdd}
vfreq5 freq5_a 0 {vdd*freq5}
vfreq4 freq4_a 0 {vdd*freq4}
vfreq3 freq3_a 0 {vdd*freq3}
vfreq2 freq2_a 0 {vdd*freq2}
vfreq1 freq1_a 0 {vdd*freq1}
vfreq0 freq0_a 0 {vdd*freq0}
xbuf_run   run_a   0 0 vdrv vdrv run   sky130_fd_sc_hd__buf_2
xbuf_runb  0       0 0 vdrv vdrv runb  sky130_fd_sc_hd__buf_2
xbuf_trim4 run_a   0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 0       0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 0       0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 0       0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 0       0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2
xbuf_freq5 freq5_a 0 0 vdrv vdrv freq5 sky130_fd_sc_hd__buf_2
xbuf_freq4 freq4_a 0 0 vdrv vdrv freq4 sky130_fd_sc_hd__buf_2
xbuf_freq3 freq3_a 0 0 vdrv vdrv freq3 sky130_fd_sc_hd__buf_2
xbuf_freq2 freq2_a 0 0 vdrv vdrv freq2 sky130_fd_sc_hd__buf_2
xbuf_freq1 freq1_a 0 0 vdrv vdrv freq1 sky130_fd_sc_hd__buf_2
xbuf_freq0 freq0_a 0 0 vdrv vdrv freq0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias, rail and core
xptat      vdd 0 run runb trim4 trim3 trim2 trim1 trim0 isum ireg ptat
xctat      vrail 0 run isum ctat
xregulator vdd 0 vref run runb ireg vrail regulator
xcore      vdd 0 vrail run runb freq5 freq4 freq3 freq2 freq1 freq0 isum out outb core
xshifter   vdd 0 vref out outb run clkr porb shifter

.ic v(xcore.xring.osc1)=0

.control
set num_threads=1
save v(out)

* ---------------------------------------------------------------- one run per code
let sample = @vsample[dc]
set sample = $&sample
set step_window = 9u
set span_window = 9u
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 )
if $sample > 0
  set codes = ( 0 1 2 3 4 7 8 15 16 31 32 )
end
foreach code $codes
  alterparam freq = $code
  let span = (($code = 0) | ($code = 32) | ($code = 63)) & ($sample = 0)
  set span = $&span
  if $span > 0
    set window = $span_window
  else
    set window = $step_window
  end

  * short window, then full window on too few rises
  foreach window $window 13u
    destroy all
    reset
    tran 2n $window 0 50n
    let ta = -1
    let tb = -1
    let sa = -1
    let sb = 1
    meas tran ta when v(out)=0.6 rise=2
    meas tran tb when v(out)=0.6 rise=4
    if $span > 0
      let sb = -1
      meas tran sa when v(out)=0.6 rise=1 td=3u
      meas tran sb when v(out)=0.6 rise=3 td=3u
    end
    if tb > 0 & sb > 0
      break
    end
  end

  let f = 2/(tb - ta)
  set f_$code = $&f
  if $span > 0
    let g = 2/(sb - sa)
    set g_$code = $&g
  end
  let next = 4*1.05/f
  set step_window = $&next
  let next = 3u + 3*1.05/f
  set span_window = $&next
  destroy all
end

* ---------------------------------------------------------------- carries and span
let step_pct_0  = 100*($f_1/$f_0 - 1)
let step_pct_1  = 100*($f_2/$f_1 - 1)
let step_pct_3  = 100*($f_4/$f_3 - 1)
let step_pct_7  = 100*($f_8/$f_7 - 1)
let step_pct_15 = 100*($f_16/$f_15 - 1)
let step_pct_31 = 100*($f_32/$f_31 - 1)
echo "step_pct = $&step_pct_0"
echo "step_pct = $&step_pct_1"
echo "step_pct = $&step_pct_3"
echo "step_pct = $&step_pct_7"
echo "step_pct = $&step_pct_15"
echo "step_pct = $&step_pct_31"
if $sample = 0
  let span_low_pct  = 100*($g_0/$g_32 - 1)
  let span_high_pct = 100*($g_63/$g_32 - 1)
  let freq_mhz_code32 = $g_32/1e6
  echo "span_low_pct = $&span_low_pct"
  echo "span_high_pct = $&span_high_pct"
  echo "freq_mhz_code32 = $&freq_mhz_code32"
end
.endc
.end
