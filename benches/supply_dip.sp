supply dip bench: power-on reset re-arm and clock recovery of the macro
* ----------------------------------------------------------------------------
* supply_dip.sp: macro through a supply dip with EN held high
* ----------------------------------------------------------------------------

.include spice/digwake.spice
.include build/gate/wake_gate.spice

.param trim  = 16
.param freq  = 32
.param tramp = 10u
.param ten   = 12u
.param tdip  = 30u
.param vdip  = 0.8

* ---------------------------------------------------------------- supplies
* VDD ramps from zero, runs, falls to vdip in 1 us, rests there 10 us and
* climbs back in 1 us. The drivers and the clock load stay on vdrv, which
* never dips, so EN is held high through the dip.
vdd   vdd   0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 1u} {vdip}
+                 {tdip + 11u} {vdip} {tdip + 12u} {vdd})
vdrv  vdrv  0 pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------- reference
vref_source  vref_source 0 {vref}
rref         vref_source vref 5k

* ---------------------------------------------------------------- code drivers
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

vtrim4 trim4_a 0 pwl(0 0 {tramp} {vdd*trim4})
vtrim3 trim3_a 0 pwl(0 0 {tramp} {vdd*trim3})
vtrim2 trim2_a 0 pwl(0 0 {tramp} {vdd*trim2})
vtrim1 trim1_a 0 pwl(0 0 {tramp} {vdd*trim1})
vtrim0 trim0_a 0 pwl(0 0 {tramp} {vdd*trim0})
vfreq5 freq5_a 0 pwl(0 0 {tramp} {vdd*freq5})
vfreq4 freq4_a 0 pwl(0 0 {tramp} {vdd*freq4})
vfreq3 freq3_a 0 pwl(0 0 {tramp} {vdd*freq3})
vfreq2 freq2_a 0 pwl(0 0 {tramp} {vdd*freq2})
vfreq1 freq1_a 0 pwl(0 0 {tramp} {vdd*freq1})
vfreq0 freq0_a 0 pwl(0 0 {tramp} {vdd*freq0})
ven    en_drive 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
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

* ---------------------------------------------------------------- macro and clock load
xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0
+    freq5 freq4 freq3 freq2 freq1 freq0 clk digwake

xload clk 0 0 0 vdrv vdrv load_q sky130_fd_sc_hd__dfxtp_1
cload clk 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(xdut.porb)
tran 5n 56u 0 50n

* Every measure starts from a sentinel, so that one that finds nothing
* leaves -1 behind instead of an older value, and the run then stops with
* an error, except the second release, which a reset that does not re-arm
* never makes.
let failed = 0

* ---------------------------------------------------------------- reset release and re-arm
* The release is searched from VDD = 50 mV on. Below two thermal voltages
* no gate has gain, and at the first steps of the ramp, with VDD at a few
* microvolts, PORB couples above VDD/2. A reset already high at 50 mV is
* released there, and that VDD is the figure.
let porb_margin = v(xdut.porb) - 0.5*v(vdd)
let vdd_live = -1
let margin_live = -1e3
let release_ramp = -1
let porb_dip = -1
let release_dip = -1
let porb_end = -1
meas tran vdd_live when v(vdd)=0.05 rise=1
if vdd_live > 0
  meas tran margin_live find porb_margin at=$&vdd_live
  if margin_live > 0
    let release_ramp = 0.05
  else
    meas tran release_ramp find v(vdd) when porb_margin=0 rise=1 td=$&vdd_live
  end
end
meas tran porb_dip max v(xdut.porb) from=32u to=41u
meas tran porb_end find porb_margin at=55u
if release_ramp < 0 | porb_dip < 0 | margin_live < -100
  let failed = 1
end

* A reset that never falls during the dip is a figure, porb_rearm = 0, and
* then has no second release to measure or print.
let porb_rearm = (porb_dip lt 0.16) * (porb_end gt 0)
if porb_rearm > 0
  meas tran release_dip find v(vdd) when porb_margin=0 rise=1 td=41u
  if release_dip < 0
    let failed = 1
  end
end
echo "porb_release_v = $&release_ramp"
if porb_rearm > 0
  echo "porb_dip_release_v = $&release_dip"
end
echo "porb_rearm = $&porb_rearm"

* ---------------------------------------------------------------- clock recovery
let vdd_back = -1
let clk_back = -1
let clk_mid = v(clk) - 0.5*v(vdd)
meas tran vdd_back when v(vdd)=1.55 rise=1 td=41u
meas tran clk_back when clk_mid=0 rise=1 td=$&vdd_back
if vdd_back < 0 | clk_back < 0
  let failed = 1
end
let clock_resumed_us = 1e6*(clk_back - vdd_back)
echo "clock_resumed_us = $&clock_resumed_us"

* ---------------------------------------------------------------- runt pulses
* A pulse is any excursion of CLK above 10% of the present VDD, with 10 mV
* more so that the first microseconds of the ramp, with VDD near zero, give
* no false edge. The pulses are counted on the whole sampled waveform first,
* so that none is skipped. A pulse is a runt when it never reaches 90% of
* VDD or stays above 50% of VDD for less than 0.3 us. A pulse still high at
* the end of the run is left out, because its width is not known.
let clk_low  = v(clk) - 0.1*v(vdd) - 0.01
let clk_high = v(clk) - 0.9*v(vdd)
let above  = clk_low gt 0
let points = length(above)
let early  = above[0,points-2]
let late   = above[1,points-1]
* The counts are rounded: the mean times the length can land a few parts
* in 1e16 above a whole number, which failed the check below whenever a
* pulse was cut by the end of the run.
let rises  = floor(mean(late gt early)*(points-1) + 0.5)
let falls  = floor(mean(early gt late)*(points-1) + 0.5)
let pulses = falls
if rises < falls | rises > falls + 1
  let failed = 1
end
let runt_count = 0
let k = 1
while k <= pulses
  let pulse_start = -1
  let pulse_end = -1
  let pulse_top = -1e3
  meas tran pulse_start when clk_low=0 rise=$&k
  meas tran pulse_end when clk_low=0 fall=$&k
  if pulse_start < 0 | pulse_end <= pulse_start
    let failed = 1
    break
  end
  meas tran pulse_top max clk_high from=$&pulse_start to=$&pulse_end
  if pulse_top < -100
    let failed = 1
    break
  end
  if pulse_top < 0
    let runt_count = runt_count + 1
  else
    let mid_rise = -1
    let mid_fall = -1
    meas tran mid_rise when clk_mid=0 rise=1 td=$&pulse_start
    meas tran mid_fall when clk_mid=0 fall=1 td=$&pulse_start
    if mid_rise < 0 | mid_fall <= mid_rise
      let failed = 1
      break
    end
    if mid_fall - mid_rise < 0.3u
      let runt_count = runt_count + 1
    end
  end
  let k = k + 1
end
echo "clk_pulses = $&pulses"
echo "runt_count = $&runt_count"

if failed > 0
  echo "supply_dip: a measure found nothing"
  quit 1
end
.endc
.end
