# ----------------------------------------------------------------------------
# trim_test.tcl: the trim search against oscillator models with known codes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts trim.tcl]

# Oscillator model: frequency proportional to base + FREQ, with an end-to-end
# slope that is linear in TRIM and zero at zero_trim.
proc model_point {scale zero_trim slope_per_code temp vdd trim_code freq_code} {
    set slope [expr {$slope_per_code * ($trim_code - $zero_trim)}]
    set hz [expr {$scale * (115 + $freq_code) * (1 + $slope * ($temp - 27) / 125.0)}]
    set hz [expr {$hz * (1 + 0.002 * ($vdd - 1.8))}]
    return [dict create hz $hz idd 7e-6]
}

test::case "search finds the zero-slope TRIM, slope falling with TRIM" {
    set cache [dict create]
    set model [list model_point [expr {1e6 / 147.0}] 21.3 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 21 TRIM
    test::equal $freq_code 32 FREQ
}

test::case "search finds the zero-slope TRIM, slope rising with TRIM" {
    set cache [dict create]
    set model [list model_point [expr {1e6 / 147.0}] 6.8 0.003]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 7 TRIM
}

test::case "search finds FREQ for a slow part" {
    set cache [dict create]
    # 0.85 MHz at code 32: 1 MHz needs 115 + F = 147 / 0.85, so F = 57.9
    set model [list model_point [expr {0.85e6 / 147.0}] 16 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $freq_code 58 FREQ
}

test::case "search finds FREQ for a fast part" {
    set cache [dict create]
    # 1.12 MHz at code 32: F = 147 / 1.12 - 115 = 16.25
    set model [list model_point [expr {1.12e6 / 147.0}] 16 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $freq_code 16 FREQ
}

test::case "an out-of-range part ends at the code limit" {
    set cache [dict create]
    set model [list model_point [expr {0.6e6 / 147.0}] 40 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 31 TRIM
    test::equal $freq_code 63 FREQ
}

test::case "search costs at most twelve runs" {
    set cache [dict create]
    set model [list model_point [expr {0.93e6 / 147.0}] 11.6 -0.004]
    trim::search cache $model
    if {[dict size $cache] > 12} {
        error "[dict size $cache] runs"
    }
}

test::case "a TRIM with no effect fails" {
    set cache [dict create]
    set model [list model_point [expr {1e6 / 147.0}] 16 0.0]
    test::fails "*same slope*" {trim::search cache $model}
}

test::case "a FREQ that lowers frequency fails" {
    set cache [dict create]
    proc backwards {temp vdd trim_code freq_code} {
        return [dict create hz [expr {1e6 * (1.5 - $freq_code / 64.0) * (1 + 0.001 * ($trim_code - 16) * ($temp - 27))}] idd 0]
    }
    test::fails "*does not rise*" {trim::search cache backwards}
}

test::case "sweep reports drift and supply against the right references" {
    set cache [dict create]
    set model [list model_point [expr {1e6 / 147.0}] 10 0.01]
    set figures [trim::sweep cache $model 16 32]
    # slope 0.06 end to end: f(-40) is 0.06 * 67 / 125 below f(27)
    test::near [lindex [dict get $figures drift_pct] 0] [expr {-100 * 0.06 * 67 / 125.0}] 1e-9 "drift at -40 C"
    test::near [lindex [dict get $figures drift_pct] end] [expr {100 * 0.06 * 58 / 125.0}] 1e-9 "drift at 85 C"
    test::near [lindex [dict get $figures supply_pct] 0] -0.036 1e-3 "supply at 1.62 V"
    test::near [lindex [dict get $figures supply_pct] 1] 0.036 1e-3 "supply at 1.98 V"
    test::near [dict get $figures active_ua] 7.0 1e-9 "active current"
    test::near [dict get $figures freq_mhz] 1.0 1e-9 "frequency"
}

test::case "a guess far from a code's edge keeps its neighbour unrun" {
    set cache [dict create]
    set model [list model_point [expr {1e6 / 147.0}] 21.1 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 21 TRIM
    if {[dict exists $cache [list -40 1.8 22 32]]} {
        error "TRIM 22 was run"
    }
}

test::case "the second TRIM code comes from the slope's usual change per code" {
    set cache [dict create]
    # slope -0.005 per code, zero at 19.2: 16 and then 19 are the only codes run
    set model [list model_point [expr {1e6 / 147.0}] 19.2 -0.005]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 19 TRIM
    set codes [lsort -integer -unique [lmap key [dict keys $cache] {
        if {[lindex $key 0] != -40} continue
        lindex $key 2
    }]]
    test::equal $codes {16 19} "TRIM codes run"
}

test::case "FREQ runs codes one at a time until two bracket the target" {
    set cache [dict create]
    # a weak DAC of 0.4% a code with 1 MHz at FREQ 40: its law places the
    # first code at 37
    proc weak_dac {temp vdd trim_code freq_code} {
        set slope [expr {0.004 * ($trim_code - 16)}]
        set hz [expr {1e6 * (1 + 0.004 * ($freq_code - 40)) * (1 + $slope * ($temp - 27) / 125.0)}]
        return [dict create hz $hz idd 0]
    }
    lassign [trim::search cache weak_dac] trim_code freq_code
    test::equal $freq_code 40 FREQ
    set codes [lsort -integer [lmap key [dict keys $cache] {
        if {[lindex $key 0] != 27} continue
        lindex $key 3
    }]]
    test::equal $codes {37 38 39 40} "FREQ codes run at 27 C"
}

test::case "a FREQ at the end of its range runs alone" {
    set cache [dict create]
    set model [list model_point [expr {0.7e6 / 147.0}] 16 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $freq_code 63 FREQ
    set codes [lmap key [dict keys $cache] {
        if {[lindex $key 0] != 27} continue
        lindex $key 3
    }]
    test::equal $codes 63 "FREQ codes run at 27 C"
}

test::case "a guess near a code's edge runs its neighbour and keeps the better" {
    set cache [dict create]
    # zero slope at 21.6: the secant rounds to 22, and 21 is run as well
    set model [list model_point [expr {1e6 / 147.0}] 21.6 -0.004]
    lassign [trim::search cache $model] trim_code freq_code
    test::equal $trim_code 22 TRIM
    if {![dict exists $cache [list -40 1.8 21 32]]} {
        error "TRIM 21 was not run"
    }
}

# ---------------------------------------------------------------- retries
test::case "a failed point changes its mode or window once" {
    set session {}
    test::equal [trim::retry session "only 0 periods after 5e-06 s, 3 needed" settled 1e-6] {ramp 1e-6} "no clock"
    test::equal [trim::retry session "only 2 periods after 5e-06 s, 3 needed" settled 1e-6] {settled 2e-6} "short window"
    test::equal [trim::retry session "only 0 periods after 5e-06 s, 3 needed" ramp 1e-6] {ramp 2e-6} "no clock after a ramp"
    test::equal [trim::retry session "unsettled: the period moved 0.8% within the window" settled 1e-6] {ramp 1e-6} unsettled
    test::fails "unsettled*" {trim::retry session "unsettled: the period moved 0.8% within the window" ramp 1e-6}
    test::fails "ngspice failed*" {trim::retry session "ngspice failed on 'tran': singular matrix" settled 1e-6}
}
