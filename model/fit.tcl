source [file join [file dirname [file dirname [file normalize [info script]]]] benches results.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vref 1.2
    variable pi 3.141592653589793

    # library cells come from the netlist that signoff gives, the rest from the project
    variable library {tutti_bias tutti_core tutti_classab tutti_output tutti_comp tutti_fb}
}

# decks

# a bench deck with its includes made absolute and the circuit lines put where the
# first cell was included, the library cells dropped and the levels above kept if asked
proc model::deck {path circuit {params {}} {levels 1}} {
    variable root
    variable library
    set lines [split [string trimright [results::contents [file join $root $path]] \n] \n]
    set out [list [lindex $lines 0]]
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+cells/(\w+)\.spice\s*$} $line -> cell]} {
            if {!$placed} {
                lappend out {*}$circuit
                set placed 1
            }
            if {$levels && $cell ni $library} {
                lappend out ".include \"[file join $root cells $cell.spice]\""
            }
            continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]} {
            lappend out ".include \"[file join $root $included]\""
            if {$included eq "benches/fixture.sp"} {
                foreach {name value} $params {
                    lappend out ".param $name=$value"
                }
            }
            continue
        }
        lappend out $line
    }
    if {!$placed} {
        error "$path includes no cell"
    }
    join $out \n
}

# the transistors, as signoff gives them
proc model::transistors {header netlist} {
    list ".include \"$header\"" ".include \"$netlist\""
}

# the model, with its parameters on one card
proc model::behavioural {header parameters {osdi ""}} {
    variable root
    set lines {}
    if {$osdi ne ""} {
        lappend lines ".control" "pre_osdi $osdi" ".endc"
    }
    if {$header ne ""} {
        lappend lines ".include \"$header\""
    }
    set card ".model tutti_buffer_model tutti_buffer"
    dict for {name value} $parameters {
        append card " $name=[format %.6g $value]"
    }
    lappend lines $card ".include \"[file join $root model tutti_buffer.spice]\""
}

# one ngspice run in a folder of its own, its figures read from the log
proc model::simulate {folder name text figures} {
    set folder [file join $folder $name]
    file mkdir $folder
    set log [results::simulate $folder $name $text]
    set values {}
    foreach figure $figures {
        if {[catch {results::figure $log $figure 1} value]} {
            error "$name: $value, see $log"
        }
        dict set values $figure $value
    }
    return $values
}

# fits

# two poles that give the measured gain, unity-gain frequency and phase margin
proc model::poles {gain_db ugb_hz margin_deg} {
    variable pi
    foreach value [list $gain_db $ugb_hz $margin_deg] {
        if {![results::finite $value]} {
            error "the loop figures are not numbers: $gain_db dB, $ugb_hz Hz, $margin_deg deg"
        }
    }
    set gain [expr {pow(10, $gain_db / 20.0)}]
    if {$gain <= 10 || $ugb_hz <= 0 || $margin_deg <= 0 || $margin_deg >= 90} {
        error "no two-pole loop has $gain_db dB, $ugb_hz Hz and $margin_deg deg"
    }
    set lag [expr {(180 - $margin_deg) * $pi / 180}]
    set pole1 [expr {$ugb_hz / $gain}]
    for {set i 0} {$i < 50} {incr i} {
        set rest [expr {$lag - atan($ugb_hz / $pole1)}]
        if {$rest <= 0} {
            error "no two-pole loop has $gain_db dB, $ugb_hz Hz and $margin_deg deg"
        }
        set pole2 [expr {$ugb_hz / tan($rest)}]
        set square [expr {$gain * $gain / (1 + pow($ugb_hz / $pole2, 2)) - 1}]
        if {$square <= 0} {
            error "no two-pole loop has $gain_db dB, $ugb_hz Hz and $margin_deg deg"
        }
        set pole1 [expr {$ugb_hz / sqrt($square)}]
    }
    dict create gain $gain pole1 $pole1 pole2 $pole2
}

# offset at code 32 and the step, from the follower's error at codes 0, 32 and 63
# the model's offset is ahead of its finite gain, so it is moved by vref / gain
proc model::trim {error0_mv error32_mv error63_mv gain} {
    variable vref
    set error32 [expr {$error32_mv / 1000.0}]
    dict create \
        offset32 [expr {($error32 * (1 + $gain) + $vref) / $gain}] \
        step [expr {($error0_mv - $error63_mv) / 63000.0}]
}

# every parameter, from the figures of the block benches
proc model::parameters {figures} {
    set parameters [poles [dict get $figures loop dc_gain_db] \
        [expr {[dict get $figures loop ugb_mhz] * 1e6}] [dict get $figures loop phase_margin_deg]]
    set parameters [dict merge $parameters [trim [dict get $figures code0 error_mv] \
        [dict get $figures code32 error_mv] [dict get $figures code63 error_mv] [dict get $parameters gain]]]
    dict set parameters slew_rate [expr {[dict get $figures step slew_v_us] * 1e6}]
    dict set parameters source_limit [expr {[dict get $figures short isc_source_ma] / 1000.0}]
    dict set parameters sink_limit [expr {[dict get $figures short isc_sink_ma] / 1000.0}]
    dict set parameters bias_ready [expr {[dict get $figures bias_wake bias_ready_us] * 1e-6}]
    dict set parameters trim_ready [expr {[dict get $figures bias_wake trim_ready_us] * 1e-6}]
    dict set parameters supply_on [expr {([dict get $figures supply idd_ua] - [dict get $figures supply load_ua]) * 1e-6}]
    dict set parameters supply_off [expr {max([dict get $figures powerdown ipd_ua], 0) * 1e-6}]
    dict set parameters pull_down [expr {[dict get $figures pulldown pulldown_kohm] * 1000.0}]
    dict set parameters ibias_level [dict get $figures supply ibias_v]
    dict for {name value} $parameters {
        if {![results::finite $value] || ($value <= 0 && $name ni {offset32 supply_off})} {
            error "the fitted $name is $value"
        }
    }
    return $parameters
}

# comparison

# the model's wake-up against the transistors', in percent of the transistors'
proc model::wake_error {transistor_us model_us} {
    foreach value [list $transistor_us $model_us] {
        if {![results::finite $value]} {
            error "a wake-up time is not a number: $transistor_us us, $model_us us"
        }
    }
    if {$transistor_us <= 0 || $model_us <= 0} {
        error "a wake-up time is not positive: $transistor_us us, $model_us us"
    }
    expr {($model_us - $transistor_us) / $transistor_us * 100}
}

# the error of largest magnitude, sign kept, from a dict of errors
proc model::worst {errors} {
    if {[dict size $errors] == 0} {
        error "no wake-up error to compare"
    }
    set worst ""
    dict for {name value} $errors {
        if {![results::finite $value]} {
            error "the wake-up error at $name is not a number ($value)"
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
