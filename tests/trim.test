package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases trim]
source [file join [file dirname $here] trim trim_bench.tcl]

# synthetic samples

proc curve {name} {
    set points [dict create]
    foreach line [split [results::contents [file join $::cases $name.txt]] \n] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lassign $line code offset
            dict set points $code $offset
        }
    }
    if {[dict size $points] != 64} {
        error "curve $name holds [dict size $points] codes"
    }
    return $points
}

proc lookup {points drift code} {
    lappend ::calls $code
    if {![dict exists $points $code]} {
        error "code $code is outside the curve"
    }
    set offset [dict get $points $code]
    if {$code == 32 && [llength [lsearch -all $::calls 32]] > 1} {
        set offset [expr {$offset + $drift}]
    }
    return $offset
}

proc trimmed {name {drift 0}} {
    set ::calls [list]
    trim::search [list lookup [curve $name] $drift]
}

# Every code is measured once and code 32 again at the end, within ten codes.
proc visits {} {
    set first [lrange $::calls 0 end-1]
    if {[lindex $first 0] == 32 && [lindex $::calls end] == 32 && [llength $first] <= 10
            && [llength [lsort -unique -integer $first]] == [llength $first]} {
        return ok
    }
    return $::calls
}

proc spans {result} {
    set words [list]
    dict for {key value} [trim::reach $result] {
        lappend words $key [format %.4f $value]
    }
    return $words
}

proc summary {result} {
    set words [list code [dict get $result code]]
    foreach key {after before code0 code31 code63} {
        lappend words $key [format %.4f [dict get $result $key]]
    }
    lappend words visits [visits]
}

# search on known curves

test trim-1.1 {falling 0.52 mV a step from 6.1 mV at code 32, best code 44} -body {
    summary [trimmed falling]
} -result {code 44 after -0.1400 before 6.1000 code0 22.7400 code31 6.6200 code63 -10.0200 visits ok}

test trim-1.2 {falling 0.5 mV a step from 0.12 mV at code 32, best code 32} -body {
    summary [trimmed centred]
} -result {code 32 after 0.1200 before 0.1200 code0 16.1200 code31 0.6200 code63 -15.3800 visits ok}

test trim-1.3 {rising 0.51 mV a step from 4.2 mV at code 32, best code 24} -body {
    summary [trimmed rising]
} -result {code 24 after 0.1200 before 4.2000 code0 -12.1200 code31 3.6900 code63 20.0100 visits ok}

test trim-1.4 {0.5 mV a step and 1.6 mV from code 31 to 32, best code 28} -body {
    summary [trimmed msb_wide]
} -result {code 28 after 0.1000 before -3.0000 code0 14.1000 code31 -1.4000 code63 -18.5000 visits ok}

test trim-1.5 {code 40 at 0.2 mV beats code 41 at -0.3 mV} -body {
    summary [trimmed pair_lower]
} -result {code 40 after 0.2000 before 4.2000 code0 20.2000 code31 4.7000 code63 -11.3000 visits ok}

test trim-1.6 {code 41 at -0.2 mV beats code 40 at 0.3 mV} -body {
    summary [trimmed pair_upper]
} -result {code 41 after -0.2000 before 4.3000 code0 20.3000 code31 4.8000 code63 -11.2000 visits ok}

test trim-1.7 {codes 40 and 41 tie at 0.25 mV, the code nearer 32 is kept} -body {
    summary [trimmed tie_above]
} -result {code 40 after 0.2500 before 4.2500 code0 20.2500 code31 4.7500 code63 -11.2500 visits ok}

test trim-1.8 {codes 23 and 24 tie at 0.25 mV, the code nearer 32 is kept} -body {
    summary [trimmed tie_below]
} -result {code 24 after -0.2500 before -4.2500 code0 11.7500 code31 -3.7500 code63 -19.7500 visits ok}

test trim-1.9 {codes 31 and 33 tie at 0.25 mV and lie equally near 32, the lower is kept} -body {
    summary [trimmed tie_equidistant]
} -result {code 31 after 0.2500 before 0.7500 code0 15.7500 code31 0.2500 code63 -30.2500 visits ok}

test trim-1.10 {offset beyond the trim range ends at code 63} -body {
    summary [trimmed out_of_range]
} -result {code 63 after 4.5000 before 20.0000 code0 36.0000 code31 20.5000 code63 4.5000 visits ok}

# failing samples

test trim-2.1 {a trim with no effect fails} -body {
    trimmed flat
} -returnCodes error -match glob -result {the trim has no effect*}

test trim-2.2 {code 32 moving up by 2 uV fails} -body {
    trimmed falling 0.002
} -returnCodes error -match glob -result {code 32 moved from 6.100000 mV to 6.102000 mV*}

test trim-2.3 {code 32 moving down by 2 uV fails} -body {
    trimmed falling -0.002
} -returnCodes error -match glob -result {code 32 moved from 6.100000 mV to 6.098000 mV*}

test trim-2.4 {code 32 moving by 0.5 uV is kept} -body {
    dict get [trimmed falling 0.0005] code
} -result 44

test trim-2.5 {a failed measurement stops the search} -body {
    trim::search {apply {code {
        if {$code == 63} {
            error "ngspice exited with status 1 at code 63"
        }
        expr {0.5 * (32 - $code)}
    }}}
} -returnCodes error -result {ngspice exited with status 1 at code 63}

test trim-2.6 {a measurement that is not a number fails} -body {
    trim::search {apply {code {expr {$code == 0 ? "nan" : 0.5 * (32 - $code)}}}}
} -returnCodes error -result {code 0 gave no offset ("nan")}

# tie rule

test trim-3.1 {unequal offsets, either order} -body {
    list [trim::best {40 0.3 41 -0.2}] [trim::best {41 -0.2 40 0.3}] \
        [trim::best {40 0.2 41 -0.3}] [trim::best {41 -0.3 40 0.2}]
} -result {41 41 40 40}

test trim-3.2 {equal offsets, either order} -body {
    list [trim::best {40 0.25 41 -0.25}] [trim::best {41 -0.25 40 0.25}] \
        [trim::best {24 -0.25 23 0.25}] [trim::best {23 0.25 24 -0.25}] \
        [trim::best {33 -0.25 31 0.25}] [trim::best {31 0.25 33 -0.25}]
} -result {40 40 24 24 31 31}

# result files

test trim-4.1 {offset read from an ngspice log} -body {
    results::figure [file join $cases ngspice_ok_log.txt] offset_mv
} -result -1.539657289

test trim-4.2 {offset read from one printed line} -body {
    list [results::parse "offset_mv = 2.1024294774e+00" offset_mv] [results::parse "  offset_mv = -7.5e-04  " offset_mv]
} -result {2.1024294774 -0.00075}

test trim-4.3 {a missing result fails} -body {
    results::figure [file join $cases absent.log] offset_mv
} -returnCodes error -match glob -result {the result */absent.log is missing}

test trim-4.4 {text in place of the number fails} -body {
    results::figure [file join $cases garbled_text_log.txt] offset_mv
} -returnCodes error -result {offset_mv is not a number ("-1.5396Warning:")}

test trim-4.5 {a result line with no number fails} -body {
    results::figure [file join $cases no_number_log.txt] offset_mv
} -returnCodes error -result {garbled result line "offset_mv ="}

test trim-4.6 {a result printed twice fails} -body {
    results::figure [file join $cases twice_log.txt] offset_mv
} -returnCodes error -result {offset_mv appears 2 times in the result}

test trim-4.7 {an ngspice error fails} -body {
    results::figure [file join $cases ngspice_error_log.txt] offset_mv
} -returnCodes error -result {ngspice: Error: Could not find include file /work/sample/missing.spice}

test trim-4.8 {a log without the result fails} -body {
    results::parse "Warning from checkvalid: vector offset_mv is not available or has zero length." offset_mv
} -returnCodes error -result {the result holds no offset_mv}

test trim-4.9 {nan in place of the number fails} -body {
    results::parse "offset_mv = nan" offset_mv
} -returnCodes error -result {offset_mv is not a number ("nan")}

# report and deck

test trim-5.1 {report lines} -body {
    trim::report [trimmed rising]
} -result {offset_before_mv = 4.200000
offset_after_mv = 0.120000
code = 24
offset_code0_mv = -12.120000
offset_code31_mv = 3.690000
offset_code32_mv = 4.200000
offset_code63_mv = 20.010000
reach_down_mv = -16.320000
reach_up_mv = -15.810000
msb_step_mv = -0.510000
step_mv = -0.510000}

test trim-5.2 {deck for one code} -body {
    expr {[trim::bench::deck 7 /sample/header.spice /sample/cells.spice /project]
        eq [string trimright [results::contents [file join $cases deck_code7.sp]] \n]}
} -result 1

# reach and steps

test trim-6.1 {falling 0.52 mV a step, 32 units down and 31 up} -body {
    spans [trimmed falling]
} -result {reach_down 16.6400 reach_up 16.1200 msb_step 0.5200 step 0.5200}

test trim-6.2 {rising 0.51 mV a step gives every figure negative} -body {
    spans [trimmed rising]
} -result {reach_down -16.3200 reach_up -15.8100 msb_step -0.5100 step -0.5100}

test trim-6.3 {1.6 mV from code 31 to 32 widens the reach down only} -body {
    spans [trimmed msb_wide]
} -result {reach_down 17.1000 reach_up 15.5000 msb_step 1.6000 step 0.5175}

test trim-6.4 {0.48 mV a step above code 32 and 0.2 mV across the msb} -body {
    list [spans [trimmed short_upper]] [dict get [trimmed short_upper] code]
} -result {{reach_down 16.3200 reach_up 14.8800 msb_step 0.2000 step 0.4952} 33}

test trim-6.5 {a result without code 63 fails} -body {
    trim::report [dict remove [trimmed falling] code63]
} -returnCodes error -match glob -result {*code63*}

test trim-6.6 {text in place of the offset at code 0 fails} -body {
    trim::report [dict replace [trimmed falling] code0 22.74Warning:]
} -returnCodes error -match glob -result {*non-numeric*}

# drift over temperature

proc drift {offsets} {
    format %.6f [trim::drift $offsets]
}

proc logged {name} {
    trim::bench::read_temperatures [file join $::cases $name.txt] 27
}

test trim-7.1 {0.58 mV from 105 C up to -40 C is 4 uV/C} -body {
    drift {27 0.10 -40 0.39 105 -0.19}
} -result 4.000000

test trim-7.2 {largest and smallest swapped between -40 and 105 C} -body {
    list [drift {27 0.10 -40 0.39 105 -0.19}] [drift {27 0.10 -40 -0.19 105 0.39}] \
        [drift {105 -0.19 27 0.10 -40 0.39}] [drift {-40 -0.19 105 0.39 27 0.10}]
} -result {4.000000 4.000000 4.000000 4.000000}

test trim-7.3 {largest offset at 27 C} -body {
    list [drift {27 0.39 -40 0.10 105 -0.19}] [drift {27 -0.19 -40 0.10 105 0.39}]
} -result {4.000000 4.000000}

test trim-7.4 {one temperature gives no drift} -body {
    trim::drift {27 0.1}
} -returnCodes error -match glob -result {the drift needs offsets at two temperatures*}

test trim-7.5 {nan in place of an offset fails} -body {
    trim::drift {27 0.1 -40 nan 105 0.2}
} -returnCodes error -result {no drift from -40 C and "nan" mV}

test trim-7.6 {offsets and steps read from one run over temperature} -body {
    set figures [trim::temperature [logged temperature_ok_log]]
    lmap key {drift offset_m40 offset_105 step_m40 step_105} {format %.6f [dict get $figures $key]}
} -result {1.729536 0.351361 0.100579 0.460997 0.631508}

test trim-7.7 {a missing offset at 105 C fails} -body {
    logged temperature_missing_log
} -returnCodes error -result {the result holds no code63_105_mv}

test trim-7.8 {text in place of the offset at -40 C fails} -body {
    logged temperature_garbled_log
} -returnCodes error -result {code0_m40_mv is not a number ("1.5661Warning:")}

test trim-7.9 {an operating point left at 27 C fails} -body {
    logged temperature_unchanged_log
} -returnCodes error -result {an operating point ran at 27.000000 C where 105 C was asked for}

test trim-7.10 {an operating point too few fails} -body {
    logged temperature_short_log
} -returnCodes error -result {8 operating points ran where 9 were asked for}

test trim-7.11 {the offsets at 27 C agree with the search} -body {
    trim::kept {code 33 after 0.195164 code0 18.010824 code63 -15.819032} [logged temperature_ok_log] 27
} -result {}

test trim-7.12 {an offset at 27 C 2 uV from the search fails} -body {
    trim::kept {code 33 after 0.195164 code0 18.010824 code63 -15.817032} [logged temperature_ok_log] 27
} -returnCodes error -match glob -result {code63 gave -15.817032 mV in the search and -15.819032 mV over temperature*}

test trim-7.13 {report lines over temperature follow the others} -body {
    lrange [split [trim::report [trimmed falling] [logged temperature_ok_log]] \n] end-5 end
} -result {{step_mv = 0.520000} {offset_m40_mv = 0.351361} {offset_105_mv = 0.100579} {drift_uv_per_c = 1.729536} {step_m40_mv = 0.460997} {step_105_mv = 0.631508}}

test trim-7.14 {deck over temperature for code 33} -body {
    expr {[trim::bench::temperature_deck 33 /sample/header.spice /sample/cells.spice /project]
        eq [string trimright [results::contents [file join $cases temperature_deck_code33.sp]] \n]}
} -result 1

# 2.5 V mode

test trim-8.1 {deck for one code in the 2.5 V mode, error from vref x 25/12} -body {
    expr {[trim::bench::deck 7 /sample/header.spice /sample/cells.spice /project 2v5]
        eq [string trimright [results::contents [file join $cases deck_2v5_code7.sp]] \n]}
} -result 1

test trim-8.2 {the 1.2 V mode named gives the deck without a mode} -body {
    expr {[trim::bench::deck 7 /sample/header.spice /sample/cells.spice /project 1v2]
        eq [trim::bench::deck 7 /sample/header.spice /sample/cells.spice /project]}
} -result 1

test trim-8.3 {error read from a 2.5 V log, which holds no offset} -body {
    set log [file join $cases ngspice_2v5_log.txt]
    list [results::figure $log error_mv] [catch {results::figure $log offset_mv} message] $message
} -result {-5.85877788 1 {the result holds no offset_mv}}

test trim-8.4 {falling 1.4 mV a step at out from -5.86 mV at code 32, best code 28} -body {
    summary [trimmed out_2v5]
} -result {code 28 after -0.6000 before -5.8600 code0 38.8800 code31 -4.8300 code63 -49.2600 visits ok}

test trim-8.5 {1.95 mV across the msb at out, zero in the gap, code 31 within 1.25 mV} -body {
    list [summary [trimmed out_2v5_msb_wide]] [spans [trimmed out_2v5_msb_wide]]
} -result {{code 31 after 0.9500 before -1.0000 code0 44.3500 code31 0.9500 code63 -44.4000 visits ok} {reach_down 45.3500 reach_up 43.4000 msb_step 1.9500 step 1.4087}}

test trim-8.6 {codes 31 and 32 tie at 0.975 mV across the msb, code 32 is kept} -body {
    summary [trimmed out_2v5_msb_tie]
} -result {code 32 after -0.9750 before -0.9750 code0 44.3750 code31 0.9750 code63 -44.3750 visits ok}

test trim-8.7 {report lines in the 2.5 V mode} -body {
    trim::report [trimmed out_2v5] {} error
} -result {error_before_mv = -5.860000
error_after_mv = -0.600000
code = 28
error_code0_mv = 38.880000
error_code31_mv = -4.830000
error_code32_mv = -5.860000
error_code63_mv = -49.260000
reach_down_mv = 44.740000
reach_up_mv = 43.400000
msb_step_mv = 1.030000
step_mv = 1.399048}

test trim-8.8 {only the 1.2 V mode runs over temperature} -body {
    list [trim::bench::mode 1v2 temperature] [trim::bench::mode 2v5 temperature]
} -result {1 0}

proc bench {args} {
    set script [file join [file dirname $::here] trim trim_bench.tcl]
    try {
        exec [info nameofexecutable] $script {*}$args
    } trap CHILDSTATUS {message options} {
        return [list [lindex [dict get $options -errorcode] 2] $message]
    }
    return [list 0 ""]
}

test trim-8.9 {an unknown mode stops the bench} -body {
    bench 3v3
} -result {1 {trim: no trim mode "3v3", the modes are 1v2, 2v5}}

test trim-8.10 {two modes stop the bench} -body {
    bench 2v5 1v2
} -result {1 {trim: one mode at most, not "2v5 1v2"}}

cleanupTests
