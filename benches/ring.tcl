# ----------------------------------------------------------------------------
# ring.tcl: ring figures over temperature at fixed IOSC
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts probes.tcl]

# IOSC that gives about 1.000 MHz at tt and 27 C on the extracted core. The
# bench sinks it from ISUM, scaled by the DAC's summing diode D = 436.8 units
# against its base B = 101 units, with every FREQ bit low. The base and the
# diode share their length, so IOSC follows the bench current over
# temperature.
set iosc     0.943e-6
set dac_base 101.0
set dac_sum  436.8
set vrail    1.2

# ---------------------------------------------------------------- deck
# The deck is written with the names that the netlist gives the ring's
# devices and nodes, which the extracted core numbers anew at every layout
# change. %NAME% stands for them in the text below.
set body {
.param iosc  = %IOSC%
.param isum  = %ISUM%
.param vrail = %VRAIL%
.param held  = 0

* ---------------------------------------------------------------- supplies and bias
* With held=1 every source starts at its running level and RUN is high, and
* the first ring node is pulled to the rail in the operating point, so that
* each stage holds one device off with the full rail across it while IOSC
* flows. With held=0 the supplies ramp and RUN rises only after the rail is
* up, so every run checks the hold and the restart.
vsupply vdd    0      pwl(0 {vdd*held} 2u {vdd})
vrail   rail   0      pwl(0 {vrail*held} 3u {vrail*held} 4u {vrail})
vrun    run_a  0      pwl(0 {vdd*held} 6u {vdd*held} 6.02u {vdd})
vrunb   runb_a 0      pwl(0 0 2u {vdd*(1-held)} 6u {vdd*(1-held)} 6.02u 0)
rrun    run_a  run    1k
rrunb   runb_a runb   1k
ibench  isum   0      pwl(0 {isum*held} 2u {isum})
btemp   celsius 0     v = temper
vrefsrc vref_a 0      dc {vref}
rref    vref_a vref   5k

* ---------------------------------------------------------------- core and its load
xcore   vdd 0 rail run runb 0 0 0 0 0 0 isum out outb core
xshift  vdd 0 vref out outb run clkr porb shifter

.ic v(%OSC1%)=%VRAIL%
.save v(out) %NODE1% %NODE2% %NODE3% v(celsius) i(vrail)

.control
set num_threads=1
set threshold = 0.6
set failures  = 0
set iosc_value = %IOSC%

* ---------------------------------------------------------------- held operating points
* A 2 ps transient from the held operating point stands in for it, because
* ngspice pulls a node to its .ic value only in a transient's operating
* point. OSC1 is held high, so stages 2 and 4 hold their PMOS off and stages
* 3 and 5 their NMOS off. The first point runs at the corner's own
* temperature, the second at 85 C.
alterparam held = 1
reset
set leak_worst = 0
foreach point 1 2
  if $point eq 2
    option temp = 85
  end
  tran 1p 2p
  let off_p2 = -1
  let off_p4 = -1
  let off_n3 = -1
  let off_n5 = -1
  let off_p2 = abs(%PI2%[id])
  let off_p4 = abs(%PI4%[id])
  let off_n3 = abs(%NI3%[id])
  let off_n5 = abs(%NI5%[id])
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
    let corner_temp = v(celsius)[0]
    let held_osc1 = %NODE1%[0]
    echo "corner_temp_c = $&corner_temp"
    echo "held_osc1_v = $&held_osc1"
    echo "leakage_corner_pct = $&leak"

* Node capacitance, averaged over the full swing, from the device charges at
* the held point: OSC2 sits low and OSC3 high, and stages 2, 3 and 4 are
* alike, so the gate charge of stage 4 less that of stage 3 and the drain
* charge of stage 3 less that of stage 2 are what one node takes from rail to
* rail, the Miller part included. ngspice gives the PMOS charges with the
* sign of an NMOS, so they are subtracted. Junctions add their mean
* capacitance. Each node adds its own wiring from the netlist, and the last
* node the first buffer's gates at the held point.
    let swing   = 0
    let c_mim   = 0
    let c_dev   = 0
    let c_buf   = 0
    let swing   = %NODE3%[0] - %NODE2%[0]
    let c_mim   = %MIM%[capacitance]
    let q_gates = %NI4%[qg] - %PI4%[qg]
    let q_gates = q_gates - %NI3%[qg] + %PI3%[qg]
    let q_drain = %NI3%[qd] - %PI3%[qd]
    let q_drain = q_drain - %NI2%[qd] + %PI2%[qd]
    let c_junct = %PI3%[capbd] + %NI3%[capbd]
    let c_junct = (c_junct + %PI2%[capbd] + %NI2%[capbd])/2
    let c_dev   = (q_gates + q_drain)/swing + c_junct
    let c_buf   = %PB1I%[cgg] + %NB1I%[cgg]
    if swing lt 1 or c_mim le 0 or c_dev le 0 or c_buf le 0
      let failed = $failures + 1
      set failures = $&failed
    end
    let share_1 = 100*c_mim/(c_mim + %WIRE1% + c_dev)
    let share_2 = 100*c_mim/(c_mim + %WIRE2% + c_dev)
    let share_3 = 100*c_mim/(c_mim + %WIRE3% + c_dev)
    let share_4 = 100*c_mim/(c_mim + %WIRE4% + c_dev)
    let share_5 = 100*c_mim/(c_mim + %WIRE5% + c_dev + c_buf)
    let share   = min(min(min(share_1, share_2), min(share_3, share_4)), share_5)
    set share_worst = $&share
    let c_dev_ff  = 1e15*c_dev
    let c_mim_ff  = 1e15*c_mim
    let c_wire_ff = 1e15*max(max(max(%WIRE1%, %WIRE2%), max(%WIRE3%, %WIRE4%)), %WIRE5%)
    echo "device_cap_ff = $&c_dev_ff"
    echo "mim_cap_ff = $&c_mim_ff"
    echo "wire_cap_ff = $&c_wire_ff"
    echo "mim_share_pct = $share_worst"
  else
    echo "leakage_85c_pct = $&leak"
  end
  destroy all
end
echo "leakage_pct = $leak_worst"
alterparam held = 0
reset

* ---------------------------------------------------------------- one run per temperature
* Each frequency is the mean of four periods from 11 us, five periods after
* RUN rises. Every measure is checked, because a failed one keeps its old
* value. RUN also wakes the DAC, so the restart includes its boost.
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
  meas tran held_top max %NODE3% from=5.4u to=6u
  meas tran held_bottom min %NODE3% from=5.4u to=6u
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
  let rail_v = %VRAIL% + 1e-3*$offset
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
}

proc write_deck {path header netlist} {
    global body iosc dac_base dac_sum vrail
    set handle [open $netlist]
    set ring [probes::ring [read $handle] xcore]
    close $handle

    set names [list %IOSC% $iosc %ISUM% [expr {$iosc * $dac_sum / $dac_base}] %VRAIL% $vrail \
        %OSC1% [dict get $ring osc1]]
    for {set stage 1} {$stage <= 5} {incr stage} {
        lappend names %NODE$stage% [dict get $ring node$stage] %WIRE$stage% [dict get $ring wire$stage]
    }
    foreach key {pi2 pi3 pi4 ni2 ni3 ni4 ni5 pb1i nb1i mim} {
        lappend names %[string toupper $key]% [dict get $ring $key]
    }
    set handle [open $path w]
    puts $handle "* [file tail $path]: ring figures on the core at fixed IOSC"
    puts $handle ".include [file normalize $header]"
    puts $handle ".include [file normalize $netlist]"
    puts -nonewline $handle [string map $names $body]
    close $handle
}

# ---------------------------------------------------------------- run
proc main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder ring_run.sp]
    set log [file join $folder ring_run.log]
    write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|error):.*$} $text line]} {
        error "ngspice reported '$line' (see $log)"
    }
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
            incr count
        }
    }
    if {$count == 0} {
        error "no figures in $log"
    }
    if {![regexp -line {^measure_failures = 0$} $text]} {
        error "a measure of the ring failed (see $log)"
    }
}

if {[catch main message]} {
    puts stderr "ring bench failed: $message"
    exit 1
}
