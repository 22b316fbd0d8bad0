ring frequency, slope, bow, leakage and hold at fixed bias
* ----------------------------------------------------------------------------
* ring.sp: ring figures over temperature at fixed IOSC
* ----------------------------------------------------------------------------

* IOSC that gives 1.000 MHz at tt and 27 C
.param iosc  = 0.857u
.param vrail = 1.2

* ---------------------------------------------------------------- supplies and bias
* The DC values serve the two held operating points, the ramps the transients.
* RUN rises only after the rail is up, so every run checks the hold and the
* restart.
vsupply vdd    0      dc {vdd}   pwl(0 0 2u {vdd})
vrail   rail   0      dc {vrail} pwl(0 0 3u 0 4u {vrail})
vrun    run_a  0      dc 0       pwl(0 0 6u 0 6.02u {vdd})
rrun    run_a  run    1k
ibench  mirror 0      dc {iosc}  pwl(0 0 2u {iosc})
btemp   celsius 0     v = temper
vrefsrc vref_a 0      dc {vref}
rref    vref_a vref   5k

* The bench current reaches the ring through a PMOS mirror, as the DAC output would.
xdiode  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcopy   iosc   mirror vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ---------------------------------------------------------------- ring and its load
xring   rail 0 run iosc out outb ring
xshift  vdd  0 vref out outb run clkr porb shifter

.save v(out) v(xring.osc1) v(xring.osc2) v(xring.osc3) v(celsius) i(vrail)

.control
set num_threads=1
set threshold = 0.6
set failures  = 0

* ---------------------------------------------------------------- held operating points
* With RUN low the hold device sets OSC1 high, so stages 2 and 4 hold their
* PMOS off and stages 3 and 5 their NMOS off, each with the full rail across
* it. The first point runs at the corner's own temperature, the second at 85 C.
let bias = @ibench[dc]
set iosc_value = $&bias
set leak_worst = 0
foreach point 1 2
  if $point eq 2
    option temp = 85
  end
  op
  let off_p2 = -1
  let off_p4 = -1
  let off_n3 = -1
  let off_n5 = -1
  let off_p2 = abs(@m.xring.xmpi2.msky130_fd_pr__pfet_01v8_lvt[id])
  let off_p4 = abs(@m.xring.xmpi4.msky130_fd_pr__pfet_01v8_lvt[id])
  let off_n3 = abs(@m.xring.xmni3.msky130_fd_pr__nfet_01v8_lvt[id])
  let off_n5 = abs(@m.xring.xmni5.msky130_fd_pr__nfet_01v8_lvt[id])
  if off_p2 lt 0 or off_p4 lt 0 or off_n3 lt 0 or off_n5 lt 0
    let failed = $failures + 1
    set failures = $&failed
  end
  let off  = max(max(off_p2, off_p4), max(off_n3, off_n5))
  let leak = 100*off/$iosc_value
  if leak gt $leak_worst
    set leak_worst = $&leak
  end
  if $point eq 1
    let corner_temp = v(celsius)
    let held = v(xring.osc1)
    echo "corner_temp_c = $&corner_temp"
    echo "held_osc1_v = $&held"
    echo "leakage_corner_pct = $&leak"

* Node capacitance, averaged over the full swing, from the device charges at
* the held point: OSC2 sits low and OSC3 high, and stages 2, 3 and 4 are
* alike, so the gate charge of stage 4 less that of stage 3 and the drain
* charge of stage 3 less that of stage 2 are what one node takes from rail to
* rail, the Miller part included. ngspice gives the PMOS charges with the
* sign of an NMOS, so they are subtracted. Junctions add their mean
* capacitance. The last node adds the first buffer's gates at the held point.
    let swing   = 0
    let c_mim   = 0
    let c_wire  = 0
    let c_dev   = 0
    let c_buf   = 0
    let swing   = v(xring.osc3) - v(xring.osc2)
    let c_mim   = @c.xring.xc3.c1[capacitance]
    let c_wire  = @c.xring.cwo3[capacitance]
    let q_gates = @m.xring.xmni4.msky130_fd_pr__nfet_01v8_lvt[qg] - @m.xring.xmpi4.msky130_fd_pr__pfet_01v8_lvt[qg]
    let q_gates = q_gates - @m.xring.xmni3.msky130_fd_pr__nfet_01v8_lvt[qg] + @m.xring.xmpi3.msky130_fd_pr__pfet_01v8_lvt[qg]
    let q_drain = @m.xring.xmni3.msky130_fd_pr__nfet_01v8_lvt[qd] - @m.xring.xmpi3.msky130_fd_pr__pfet_01v8_lvt[qd]
    let q_drain = q_drain - @m.xring.xmni2.msky130_fd_pr__nfet_01v8_lvt[qd] + @m.xring.xmpi2.msky130_fd_pr__pfet_01v8_lvt[qd]
    let c_junct = @m.xring.xmpi3.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xring.xmni3.msky130_fd_pr__nfet_01v8_lvt[capbd]
    let c_junct = (c_junct + @m.xring.xmpi2.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xring.xmni2.msky130_fd_pr__nfet_01v8_lvt[capbd])/2
    let c_dev   = (q_gates + q_drain)/swing + c_junct
    let c_buf   = @m.xring.xmpb1i.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xring.xmnb1i.msky130_fd_pr__nfet_01v8_lvt[cgg]
    if swing lt 1 or c_mim le 0 or c_wire le 0 or c_dev le 0 or c_buf le 0
      let failed = $failures + 1
      set failures = $&failed
    end
    let share_inner = 100*c_mim/(c_mim + c_wire + c_dev)
    let share_last  = 100*c_mim/(c_mim + c_wire + c_dev + c_buf)
    let share       = min(share_inner, share_last)
    set share_worst = $&share
    let c_dev_ff = 1e15*c_dev
    echo "device_cap_ff = $&c_dev_ff"
    echo "mim_share_pct = $share_worst"
  else
    echo "leakage_85c_pct = $&leak"
  end
  destroy all
end
echo "leakage_pct = $leak_worst"

* ---------------------------------------------------------------- one run per temperature
* Each frequency is the mean of four periods from 11 us, five periods after
* RUN rises. Every measure is checked, because a failed one keeps its old
* value.
set index      = 0
set previous   = 0
set direction  = 0
set turns      = 0
set duty_low   = 100
set duty_high  = 0
set hold_worst = 0
set start_worst = 0

foreach temp_c -40 -20 0 27 45 65 85
  option temp = $temp_c
  tran 2n 17u

  let rise1 = -1
  let rise5 = -1
  let fall1 = -1
  let first = -1
  meas tran rise1 when v(out)=$threshold rise=1 td=11u
  meas tran rise5 when v(out)=$threshold rise=5 td=11u
  meas tran fall1 when v(out)=$threshold fall=1 td=11u
  meas tran first when v(out)=$threshold rise=1 td=6u
  meas tran held_top max v(xring.osc3) from=5.4u to=6u
  meas tran held_bottom min v(xring.osc3) from=5.4u to=6u
  if rise1 le 0 or rise5 le 0 or fall1 le 0 or first le 0
    let failed = $failures + 1
    set failures = $&failed
    let freq = 0
  else
    let period = (rise5 - rise1)/4
    let freq   = 1e-6/period
    let high   = fall1 - rise1
    let duty   = 100*(high - period*floor(high/period))/period
    let start  = 1e6*(first - 6.02e-6)
    let hold   = 1e3*(held_top - held_bottom)
    if duty lt $duty_low
      set duty_low = $&duty
    end
    if duty gt $duty_high
      set duty_high = $&duty
    end
    if hold gt $hold_worst
      set hold_worst = $&hold
    end
    if start gt $start_worst
      set start_worst = $&start
    end
    if $temp_c eq 27
      echo "duty = $&duty"
    end
  end
  if $temp_c lt 0
    let magnitude = abs($temp_c)
    set suffix = m$&magnitude
  else
    set suffix = $temp_c
  end
  echo "freq_mhz_$suffix = $&freq"
  set freq_$suffix = $&freq

  let step = freq - $previous
  if $index gt 0
    let sense = 2*(step gt 0) - 1
    if $direction ne 0
      if sense ne $direction
        let turned = $turns + 1
        set turns = $&turned
      end
    end
    set direction = $&sense
  end
  set previous = $&freq
  let next = $index + 1
  set index = $&next
  destroy all
end

* ---------------------------------------------------------------- slope and bow
let low      = $freq_m40
let middle   = $freq_27
let high     = $freq_85
let f_per_ua = middle/(1e6*$iosc_value)
let slope    = 100*(high/low - 1)
let chord    = low + (high - low)*67/125
let bow      = 100*(middle - chord)/middle
echo "f_per_ua = $&f_per_ua"
echo "slope_pct = $&slope"
echo "bow_pct = $&bow"
echo "turning_points = $turns"
echo "duty_min_pct = $duty_low"
echo "duty_max_pct = $duty_high"
echo "hold_swing_mv = $hold_worst"
echo "restart_us = $start_worst"

* ---------------------------------------------------------------- rail sensitivity at 27 C
foreach offset -10 10
  let rail_v = 1.2 + 1e-3*$offset
  alterparam vrail = $&rail_v
  reset
  option temp = 27
  tran 2n 17u
  let rise1 = -1
  let rise5 = -1
  meas tran rise1 when v(out)=$threshold rise=1 td=11u
  meas tran rise5 when v(out)=$threshold rise=5 td=11u
  if rise1 le 0 or rise5 le 0
    let failed = $failures + 1
    set failures = $&failed
    let freq = 0
  else
    let freq = 4e-6/(rise5 - rise1)
  end
  if $offset lt 0
    set lower = $&freq
  else
    set upper = $&freq
  end
  destroy all
end
let sensitivity = 100*($upper - $lower)/(2*$freq_27)
echo "rail_pct_per_10mv = $&sensitivity"
echo "measure_failures = $failures"
.endc
.end
