ring frequency over temperature at fixed bias
* ----------------------------------------------------------------------------
* ring.sp: ring frequency over temperature at fixed IOSC
* ----------------------------------------------------------------------------

.param iosc  = 0.6u
.param vrail = 1.2

* ---------------------------------------------------------------- supplies and bias
vsupply vdd    0      pwl(0 0 2u {vdd})
vrail   rail   0      pwl(0 0 3u 0 4u {vrail})
vrun    run_a  0      pwl(0 0 2.5u 0 2.52u {vdd})
rrun    run_a  run    1k
ibench  mirror 0      pwl(0 0 2u {iosc})

* The bench current reaches the ring through a PMOS mirror, as the DAC output would.
xdiode  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcopy   iosc   mirror vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ---------------------------------------------------------------- ring and its load
xring   rail 0 run iosc out outb ring
xshift  vdd  0 out outb run clkr porb shifter

.save v(out) i(vrail)

.control
set num_threads=1
set threshold = 0.6

* ---------------------------------------------------------------- one run per temperature
* Each frequency is the mean of five periods from 9 us, five ring periods after
* the rail is up. Extremes of the curve are counted as the sweep goes.
set index     = 0
set previous  = 0
set direction = 0
set turns     = 0
set duty_low  = 100
set duty_high = 0

repeat 26
  let temp_c = -40 + 5*$index
  if temp_c lt 0
    let magnitude = -temp_c
    set suffix = m$&magnitude
  else
    set suffix = $&temp_c
  end
  option temp = $&temp_c
  tran 2n 20u

  meas tran rise1 when v(out)=$threshold rise=1 td=9u
  meas tran rise6 when v(out)=$threshold rise=6 td=9u
  meas tran fall1 when v(out)=$threshold fall=1 td=9u
  meas tran fall6 when v(out)=$threshold fall=6 td=9u
  let period = (rise6 - rise1)/5
  let freq   = 1e-6/period
  let high   = ((fall1 - rise1) + (fall6 - rise6))/2
  let duty   = 100*(high - period*floor(high/period))/period
  echo "freq_mhz_$suffix = $&freq"
  set freq_$suffix = $&freq

  let step = freq - $previous
  if $index gt 0
    let sense = 2*(step gt 0) - 1
    if $direction ne 0
      if sense ne $direction
        let turns = $turns + 1
        set turns = $&turns
      end
    end
    set direction = $&sense
  end
  set previous = $&freq
  if duty lt $duty_low
    set duty_low = $&duty
  end
  if duty gt $duty_high
    set duty_high = $&duty
  end

  let next = $index + 1
  set index = $&next
  destroy all
end

* ---------------------------------------------------------------- slope and bow
let low      = $freq_m40
let high     = $freq_85
let middle   = $freq_25 + 0.4*($freq_30 - $freq_25)
let slope    = 1e6*(high - low)/(middle*125)
let straight = low + (high - low)*67/125
let bow      = 100*(middle - straight)/middle
echo "slope_ppm_per_k = $&slope"
echo "bow_pct = $&bow"
echo "turning_points = $turns"
echo "duty_min_pct = $duty_low"
echo "duty_max_pct = $duty_high"

* ---------------------------------------------------------------- rail sensitivity at 27 C
foreach offset 0 -10 10
  let level = $offset
  let rail_v = 1.2 + 1e-3*level
  alterparam vrail = $&rail_v
  reset
  option temp = 27
  tran 2n 20u
  meas tran rise1 when v(out)=$threshold rise=1 td=9u
  meas tran rise6 when v(out)=$threshold rise=6 td=9u
  let freq = 5e-6/(rise6 - rise1)
  if level eq 0
    meas tran fall1 when v(out)=$threshold fall=1 td=9u
    meas tran fall6 when v(out)=$threshold fall=6 td=9u
    meas tran rail_current avg i(vrail) from=rise1 to=rise6
    let period  = (rise6 - rise1)/5
    let high    = ((fall1 - rise1) + (fall6 - rise6))/2
    let duty    = 100*(high - period*floor(high/period))/period
    let rail_ua = -1e6*rail_current
    echo "freq_mhz = $&freq"
    echo "duty_pct = $&duty"
    echo "rail_current_ua = $&rail_ua"
    set nominal = $&freq
  end
  if level lt 0
    set lower = $&freq
  end
  if level gt 0
    set upper = $&freq
  end
  destroy all
end
let sensitivity = 100*($upper - $lower)/(2*$nominal)
echo "rail_pct_per_10mv = $&sensitivity"
.endc
.end
