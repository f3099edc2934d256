package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model fit.tcl]
set osdi [file join $model::root build model tutti_buffer.osdi]
set folder [file join $model::root build tests model]
file mkdir $folder

set known {
    gain 2000 pole1 2000 pole2 8e6 zero 30e6 slew_rate 3e6 offset32 0 step 0.5e-3
    gain_2v5 5000 pole1_2v5 800 pole2_2v5 6e6 zero_2v5 12e6 slew_rate_2v5 2e6 offset32_2v5 0 step_2v5 0.7e-3
    source_limit 9e-3 sink_limit 7e-3 bias_ready 1e-6 trim_ready 1e-6 trim_ready_2v5 1e-6
    supply_on 75e-6 supply_off 1e-9 pull_down 100e3 pull_down_2v5 200e3 ibias_level 1.1
}
set beta [expr {12.0 / 25}]

proc run {name path parameters figures {params {}}} {
    set circuit [model::behavioural "" $parameters $::osdi]
    model::simulate $::folder $name [model::deck $path $circuit $params 0] $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the model's loop fitted from its own loop deck in one mode
proc read_loop {name level beta} {
    set loop [run $name tests/cases/model/loop.sp $::known {dc_gain_db ugb_mhz phase_margin_deg} [list sel_2v5 $level]]
    model::loop [dict get $loop dc_gain_db] [expr {[dict get $loop ugb_mhz] * 1e6}] [dict get $loop phase_margin_deg] \
        [model::curve [file join $::folder $name loop.txt]] $beta
}

# a loop curve of known form, with the figures that the loop bench prints from it
proc synthetic {gain pole1 pole2 zero} {
    set curve {}
    for {set i 0} {$i <= 360} {incr i} {
        set frequency [expr {pow(10, $i / 40.0)}]
        lappend curve [list $frequency {*}[model::response $gain $pole1 $pole2 $zero $frequency]]
    }
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [model::response $gain $pole1 $pole2 $zero $middle] 0] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict create dc_gain_db [lindex [model::response $gain $pole1 $pole2 $zero 10] 0] ugb_mhz [expr {$low / 1e6}] \
        phase_margin_deg [expr {180 + [lindex [model::response $gain $pole1 $pole2 $zero $low] 1]}] curve $curve
}

# read back from the model

test model-1.1 {gain, both poles and the zero read back from the model's loop within 3%} -body {
    set fitted [read_loop loop 0 1]
    list [near [dict get $fitted gain] 2000 0.03] [near [dict get $fitted pole1] 2000 0.03] \
        [near [dict get $fitted pole2] 8e6 0.03] [near [dict get $fitted zero] 30e6 0.03]
} -result {1 1 1 1}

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

# the 2.5 V mode

test model-1.7 {the 2.5 V mode's gain, poles and zero read back from the model's loop within 3%} -body {
    set fitted [read_loop loop_2v5 1 $beta]
    list [near [dict get $fitted gain] 5000 0.03] [near [dict get $fitted pole1] 800 0.03] \
        [near [dict get $fitted pole2] 6e6 0.03] [near [dict get $fitted zero] 12e6 0.03]
} -result {1 1 1 1}

test model-1.8 {with sel_2v5 high the model wakes to vref x 25/12, short of it by its finite loop gain} -body {
    set parameters [dict merge $known {offset32_2v5 0.4e-3}]
    set level [dict get [run level_2v5 tests/cases/model/level.sp $parameters out_v {sel_2v5 1}] out_v]
    list [near $level 2.5 0.001] [near $level [expr {5000 * 1.2004 / (1 + 5000 * $beta)}] 1e-5]
} -result {1 1}

test model-1.9 {with sel_2v5 high eight codes up lower out by eight steps over beta} -body {
    set low [dict get [run trim32_2v5 tests/cases/model/trim.sp $known offset_mv {code 32 sel_2v5 1}] offset_mv]
    set high [dict get [run trim40_2v5 tests/cases/model/trim.sp $known offset_mv {code 40 sel_2v5 1}] offset_mv]
    near [expr {$high - $low}] [expr {-8 * 0.7 * 5000 / (1 + 5000 * $beta)}] 0.02
} -result 1

test model-1.10 {the output error at code 32 in the 2.5 V mode is the fitted one} -body {
    set fitted [model::trim 44.0 -1.8 -45.0 5000 $beta]
    set parameters [dict merge $known [dict create offset32_2v5 [dict get $fitted offset32] step_2v5 [dict get $fitted step]]]
    set error [dict get [run trim_fit_2v5 tests/cases/model/trim.sp $parameters error_2v5_mv {code 32 sel_2v5 1}] error_2v5_mv]
    list [near $error -1.8 0.01] [near [dict get $fitted step] [expr {$beta * 89.0 / 63000}] 1e-9]
} -result {1 1}

test model-1.11 {the trim correction at code 0 in the 2.5 V mode is 95% in at trim_ready_2v5} -body {
    set parameters [dict merge $known {trim_ready_2v5 5e-6}]
    set left [dict get [run trim_wake_2v5 tests/cases/model/trim_wake.sp $parameters left_mv \
        {code 0 trim_ready 5e-6 sel_2v5 1}] left_mv]
    near $left [expr {0.05 * 32 * 0.7 * 5000 / (1 + 5000 * $beta)}] 0.05
} -result 1

test model-1.12 {the pull-down in power-down follows the mode} -body {
    set low [dict get [run pulldown tests/cases/model/pulldown.sp $known pulldown_kohm {sel_2v5 0}] pulldown_kohm]
    set high [dict get [run pulldown_2v5 tests/cases/model/pulldown.sp $known pulldown_kohm {sel_2v5 1}] pulldown_kohm]
    list [near $low 100 0.001] [near $high 200 0.001]
} -result {1 1}

test model-1.13 {the slew rate follows the mode} -body {
    set low [dict get [run slew tests/cases/model/slew.sp $known slew_v_us {sel_2v5 0}] slew_v_us]
    set high [dict get [run slew_2v5 tests/cases/model/slew.sp $known slew_v_us {sel_2v5 1}] slew_v_us]
    list [near $low 3 0.02] [near $high 2 0.02]
} -result {1 1}

test model-1.14 {a loop whose zero holds its phase margin above 90 deg is fitted} -body {
    set loop [synthetic 3000 1500 40e6 10e6]
    set fitted [model::loop [dict get $loop dc_gain_db] [expr {[dict get $loop ugb_mhz] * 1e6}] \
        [dict get $loop phase_margin_deg] [dict get $loop curve]]
    list [expr {[dict get $loop phase_margin_deg] > 100}] [near [dict get $fitted gain] 3000 0.01] \
        [near [dict get $fitted pole1] 1500 0.01] [near [dict get $fitted pole2] 40e6 0.01] [near [dict get $fitted zero] 10e6 0.01]
} -result {1 1 1 1 1}

# garbled fit inputs

test model-2.1 {a loop figure that is not a number fails} -body {
    results::figure [file join $here cases model garbled_loop_log.txt] phase_margin_deg 1
} -returnCodes error -result {phase_margin_deg is not a number ("-nan")}

set loop [synthetic 4500 1000 30e6 1e9]
set loop_2v5 [synthetic 3300 600 6e6 9e6]

test model-2.2 {a phase margin that the loop curve does not bear out fails} -body {
    model::loop [dict get $loop dc_gain_db] [expr {[dict get $loop ugb_mhz] * 1e6}] 95 [dict get $loop curve]
} -returnCodes error -match glob -result {pole2 and a zero give * deg of phase margin where the loop bench gives 95 deg}

test model-2.3 {a bench missing from the figures fails} -body {
    model::parameters [dict create loop $loop]
} -returnCodes error -match glob -result {*key "code0" not known in dictionary*}

set figures [dict create \
    loop $loop code0 {error_mv 16} code32 {error_mv -0.4} code63 {error_mv -17} step {slew_v_us 2.5} \
    bias_wake {bias_ready_us 1 trim_ready_us 7} pulldown {pulldown_kohm 97} \
    loop_2v5 $loop_2v5 code0_2v5 {error_mv 44} code32_2v5 {error_mv -1.8} code63_2v5 {error_mv -45} \
    step_2v5 {slew_v_us 2.7} bias_wake_2v5 {bias_ready_us 1 trim_ready_us 2.1 trim_near_us 2.2} \
    pulldown_2v5 {pulldown_kohm 70} short {isc_source_ma 9 isc_sink_ma 7} \
    supply {idd_ua 196 load_ua 120 ibias_v 1.1} powerdown {ipd_ua 0.001}]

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

test model-2.10 {a loop curve with a value that is not a number fails} -body {
    model::curve [file join $here cases model garbled_loop_curve.txt]
} -returnCodes error -match glob -result {the loop curve holds "-nan" in *}

test model-2.11 {a 2.5 V mode bench missing from the figures fails} -body {
    model::parameters [dict remove $figures step_2v5]
} -returnCodes error -match glob -result {*key "step_2v5" not known in dictionary*}

# fit in the 2.5 V mode

test model-3.1 {the 2.5 V mode's trim lag is fitted at 2% and moved to its 95% point} -body {
    set parameters [model::parameters $figures]
    list [near [dict get $parameters trim_ready] 7e-6 1e-9] \
        [near [dict get $parameters trim_ready_2v5] [expr {2.2e-6 * log(20) / log(50)}] 1e-9]
} -result {1 1}

cleanupTests
