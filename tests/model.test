package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model fit.tcl]
set osdi [file join $model::root build model tutti_buffer.osdi]
set folder [file join $model::root build tests model]
file mkdir $folder

set known {
    gain 2000 pole1 2000 pole2 8e6 slew_rate 3e6 offset32 0 step 0.5e-3
    source_limit 9e-3 sink_limit 7e-3 bias_ready 1e-6 trim_ready 1e-6 supply_on 75e-6 supply_off 1e-9
    pull_down 100e3 ibias_level 1.1
}

proc run {name path parameters figures {params {}}} {
    set circuit [model::behavioural "" $parameters $::osdi]
    model::simulate $::folder $name [model::deck $path $circuit $params 0] $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# read back from the model

test model-1.1 {gain and both poles read back from the model's loop within 3%} -body {
    set loop [run loop tests/cases/model/loop.sp $known {dc_gain_db ugb_mhz phase_margin_deg}]
    set fitted [model::poles [dict get $loop dc_gain_db] [expr {[dict get $loop ugb_mhz] * 1e6}] \
        [dict get $loop phase_margin_deg]]
    list [near [dict get $fitted gain] 2000 0.03] [near [dict get $fitted pole1] 2000 0.03] \
        [near [dict get $fitted pole2] 8e6 0.03]
} -result {1 1 1}

test model-1.2 {eight codes up lower out by eight steps} -body {
    set low [dict get [run trim32 tests/cases/model/trim.sp $known offset_mv {code 32}] offset_mv]
    set high [dict get [run trim40 tests/cases/model/trim.sp $known offset_mv {code 40}] offset_mv]
    near [expr {$high - $low}] [expr {-8 * 0.5 * 2000 / 2001.0}] 0.02
} -result 1

test model-1.3 {the offset at code 32 is the fitted one} -body {
    set fitted [model::trim 5.0 -0.4 -28.0 2000]
    set parameters [dict merge $known $fitted]
    set offset [dict get [run trim_fit tests/cases/model/trim.sp $parameters offset_mv {code 32}] offset_mv]
    list [near $offset -0.4 0.01] [near [dict get $fitted step] [expr {33.0 / 63000}] 1e-9]
} -result {1 1}

test model-1.4 {the trim correction at code 0 is 95% in at trim_ready} -body {
    set parameters [dict merge $known {trim_ready 5e-6}]
    set left [dict get [run trim_wake tests/cases/model/trim_wake.sp $parameters left_mv {code 0 trim_ready 5e-6}] left_mv]
    near $left [expr {0.05 * 32 * 0.5 * 2000 / 2001.0}] 0.05
} -result 1

# wake-up comparison

test model-1.5 {the wake-up error is in percent of the transistors' time} -body {
    near [model::wake_error 1.5 1.8] 20.0 1e-9
} -result 1

test model-1.6 {the worst wake-up error keeps its sign, whichever comes first} -body {
    list [model::worst {0 -4.1 32 7.2 63 -4.8}] [model::worst {0 -12.0 32 5.0}] [model::worst {0 5.0 32 -12.0}]
} -result {7.2 -12.0 -12.0}

# garbled fit inputs

test model-2.1 {a loop figure that is not a number fails} -body {
    results::figure [file join $here cases model garbled_loop_log.txt] phase_margin_deg 1
} -returnCodes error -result {phase_margin_deg is not a number ("-nan")}

test model-2.2 {a phase margin that no two-pole loop gives fails} -body {
    model::poles 73 4.3e6 95
} -returnCodes error -match glob -result {no two-pole loop has *}

test model-2.3 {a bench missing from the figures fails} -body {
    model::parameters [dict create loop {dc_gain_db 73 ugb_mhz 4.3 phase_margin_deg 72}]
} -returnCodes error -match glob -result {*key "code0" not known in dictionary*}

set figures [dict create \
    loop {dc_gain_db 73 ugb_mhz 4.3 phase_margin_deg 72} code0 {error_mv 16} code32 {error_mv -0.4} \
    code63 {error_mv -17} short {isc_source_ma 9 isc_sink_ma 7} step {slew_v_us 2.5} \
    bias_wake {bias_ready_us 1 trim_ready_us 7} supply {idd_ua 196 load_ua 120 ibias_v 1.1} \
    powerdown {ipd_ua 0.001} pulldown {pulldown_kohm 97}]

proc altered {args} {
    set copy $::figures
    dict set copy {*}$args
    return $copy
}

test model-2.4 {a negative limit from the short bench fails} -body {
    model::parameters [altered short isc_source_ma -9]
} -returnCodes error -result {the fitted source_limit is -0.009}

test model-2.5 {a bias_wake without the trim line's figure fails} -body {
    model::parameters [altered bias_wake {bias_ready_us 1}]
} -returnCodes error -match glob -result {*key "trim_ready_us" not known in dictionary*}

test model-2.6 {a trim line ready before the release fails} -body {
    model::parameters [altered bias_wake trim_ready_us -0.2]
} -returnCodes error -match glob -result {the fitted trim_ready is -2*e-7}

test model-2.7 {a wake-up time that is not a number fails} -body {
    model::wake_error 1.49 -nan
} -returnCodes error -match glob -result {a wake-up time is not a number*}

test model-2.8 {a wake-up time of zero fails} -body {
    model::wake_error 0 1.6
} -returnCodes error -match glob -result {a wake-up time is not positive*}

test model-2.9 {no wake-up error, or one that is not a number, fails} -body {
    list [catch {model::worst {}}] [catch {model::worst {0 -4.1 32 nan 63 5.0}} message] $message
} -result {1 1 {the wake-up error at 32 is not a number (nan)}}

cleanupTests
