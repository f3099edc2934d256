source [file join [file dirname [file dirname [file normalize [info script]]]] benches results.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vref 1.2
    variable pi 3.141592653589793

    # feedback in the 2.5 V mode, 12 of the divider's 25 units
    variable beta_2v5 [expr {12.0 / 25}]

    # the trim correction at out is near 34 mV at codes 0 and 63 in the 2.5 V mode, where the
    # wake-up band of 1 mV is 3% of it, so the trim lag there is fitted at 2% and not at 5%
    variable near_2v5 0.02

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

# the loop curve that the loop bench writes, frequency, gain in dB and phase in degrees
proc model::curve {path} {
    if {![file isfile $path]} {
        error "the loop curve $path is missing"
    }
    set rows {}
    set previous 0
    foreach line [split [string trim [results::contents $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "garbled loop curve line \"[string trim $line]\""
        }
        foreach field $fields {
            if {![results::finite $field]} {
                error "the loop curve holds \"$field\" in \"[string trim $line]\""
            }
        }
        lassign $fields frequency gain_db - phase_deg
        if {$frequency <= $previous} {
            error "the loop curve's frequency does not rise at $frequency Hz"
        }
        set previous $frequency
        lappend rows [list $frequency $gain_db $phase_deg]
    }
    return $rows
}

# gain in dB and phase in degrees of a dominant pole with pole2 and a zero
proc model::response {gain pole1 pole2 zero frequency} {
    variable pi
    set square [expr {(1 + pow($frequency / $zero, 2)) / (1 + pow($frequency / $pole1, 2)) / (1 + pow($frequency / $pole2, 2))}]
    list [expr {20 * log10($gain) + 10 * log10($square)}] \
        [expr {(atan($frequency / $zero) - atan($frequency / $pole1) - atan($frequency / $pole2)) * 180 / $pi}]
}

# the dominant pole that puts the crossover at ugb_hz
proc model::dominant {gain ugb_hz pole2 zero} {
    set square [expr {$gain * $gain * (1 + pow($ugb_hz / $zero, 2)) / (1 + pow($ugb_hz / $pole2, 2)) - 1}]
    if {$square <= 0} {
        return ""
    }
    expr {$ugb_hz / sqrt($square)}
}

# the loop as a dominant pole, pole2 and a zero, at the dc gain and crossover that the bench prints
# pole2 and the zero follow the curve from a quarter to twice the crossover, the band that sets
# the settling, and they are looked for up to the curve's last frequency, where either stays
# when the curve shows none
proc model::loop {gain_db ugb_hz margin_deg curve {beta 1}} {
    variable pi
    foreach value [list $gain_db $ugb_hz $margin_deg] {
        if {![results::finite $value]} {
            error "the loop figures are not numbers: $gain_db dB, $ugb_hz Hz, $margin_deg deg"
        }
    }
    set gain [expr {pow(10, $gain_db / 20.0)}]
    if {$gain <= 10 || $ugb_hz <= 0} {
        error "no dominant-pole loop has $gain_db dB and $ugb_hz Hz"
    }

    # the band around the crossover
    set band {}
    foreach row $curve {
        if {[lindex $row 0] >= $ugb_hz / 4 && [lindex $row 0] <= 2 * $ugb_hz} {
            lappend band $row
        }
    }
    if {[llength $band] < 8} {
        error "the loop curve holds [llength $band] points from [expr {$ugb_hz / 4}] to [expr {2 * $ugb_hz}] Hz"
    }
    set low [expr {log($ugb_hz / 4)}]
    set high [expr {log([lindex $curve end 0])}]

    # coarse grid, then finer ones around the best point
    set best ""
    set from2 $low
    set fromz $low
    set span [expr {$high - $low}]
    for {set level 0} {$level < 12} {incr level} {
        set pitch [expr {$span / 16}]
        for {set i 0} {$i <= 16} {incr i} {
            set pole2 [expr {exp(min(max($from2 + $i * $pitch, $low), $high))}]
            for {set j 0} {$j <= 16} {incr j} {
                set zero [expr {exp(min(max($fromz + $j * $pitch, $low), $high))}]
                set pole1 [dominant $gain $ugb_hz $pole2 $zero]
                if {$pole1 eq ""} {
                    continue
                }
                set cost 0
                foreach row $band {
                    lassign $row frequency gain_measured phase_measured
                    lassign [response $gain $pole1 $pole2 $zero $frequency] gain_model phase_model
                    set cost [expr {$cost + pow(($gain_model - $gain_measured) * log(10) / 20, 2) \
                        + pow(($phase_model - $phase_measured) * $pi / 180, 2)}]
                }
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $pole1 $pole2 $zero]
                }
            }
        }
        if {$best eq ""} {
            error "no dominant-pole loop has $gain_db dB and $ugb_hz Hz"
        }
        set span [expr {4 * $pitch}]
        set from2 [expr {log([lindex $best 2]) - $span / 2}]
        set fromz [expr {log([lindex $best 3]) - $span / 2}]
    }
    lassign $best - pole1 pole2 zero

    # the fitted loop must keep the bench's phase margin
    set margin [expr {180 + [lindex [response $gain $pole1 $pole2 $zero $ugb_hz] 1]}]
    if {abs($margin - $margin_deg) > 2} {
        error "pole2 and a zero give [format %.2f $margin] deg of phase margin where the loop bench gives $margin_deg deg"
    }

    # the amplifier's gain, without beta
    dict create gain [expr {$gain / $beta}] pole1 $pole1 pole2 $pole2 zero $zero
}

# offset at code 32 and the step, from the output error at codes 0, 32 and 63
# the model's offset is ahead of its finite gain and beta, out = gain (vref + offset) / (1 + gain beta),
# so it is moved by vref / (beta gain), and the step at out is the step at the input over beta
proc model::trim {error0_mv error32_mv error63_mv gain {beta 1}} {
    variable vref
    set error32 [expr {$error32_mv / 1000.0}]
    dict create \
        offset32 [expr {($error32 * (1 + $gain * $beta) + $vref / $beta) / $gain}] \
        step [expr {$beta * ($error0_mv - $error63_mv) / 63000.0}]
}

# the bias_wake deck with the release to the trim unit's current within a fraction of its final
# value, printed as trim_near_us by lines put in ahead of its .endc
proc model::trim_near {text fraction} {
    set end [string last "\n.endc" $text]
    if {$end < 0} {
        error "the bias_wake deck has no .endc"
    }
    set lines [join [list \
        "let unit_near = abs(i(vunit_drain) - unit_final) - $fraction*abs(unit_final)" \
        "meas tran trim_near_s when unit_near=0 cross=last" \
        "let trim_near_us = (trim_near_s - release_s)*1e6" \
        "print trim_near_us"] \n]
    string replace $text $end $end "\n$lines\n"
}

# the parameters that differ between the modes, from that mode's own benches, named with its suffix
# the trim lag reaches 95% at trim_ready, so a point taken at another fraction is moved along it
proc model::mode {figures suffix beta trim_figure fraction} {
    set loop [dict get $figures loop$suffix]
    set fitted [loop [dict get $loop dc_gain_db] [expr {[dict get $loop ugb_mhz] * 1e6}] \
        [dict get $loop phase_margin_deg] [dict get $loop curve] $beta]
    set fitted [dict merge $fitted [trim [dict get $figures code0$suffix error_mv] \
        [dict get $figures code32$suffix error_mv] [dict get $figures code63$suffix error_mv] \
        [dict get $fitted gain] $beta]]
    dict set fitted slew_rate [expr {[dict get $figures step$suffix slew_v_us] * 1e6}]
    dict set fitted trim_ready \
        [expr {[dict get $figures bias_wake$suffix $trim_figure] * 1e-6 * log(20) / log(1 / $fraction)}]
    dict set fitted pull_down [expr {[dict get $figures pulldown$suffix pulldown_kohm] * 1000.0}]
    set named {}
    dict for {name value} $fitted {
        dict set named $name$suffix $value
    }
    return $named
}

# every parameter, from the figures of the block benches
proc model::parameters {figures} {
    variable beta_2v5
    variable near_2v5
    set parameters [mode $figures "" 1 trim_ready_us 0.05]
    set parameters [dict merge $parameters [mode $figures _2v5 $beta_2v5 trim_near_us $near_2v5]]
    dict set parameters source_limit [expr {[dict get $figures short isc_source_ma] / 1000.0}]
    dict set parameters sink_limit [expr {[dict get $figures short isc_sink_ma] / 1000.0}]
    dict set parameters bias_ready [expr {[dict get $figures bias_wake bias_ready_us] * 1e-6}]
    dict set parameters supply_on [expr {([dict get $figures supply idd_ua] - [dict get $figures supply load_ua]) * 1e-6}]
    dict set parameters supply_off [expr {max([dict get $figures powerdown ipd_ua], 0) * 1e-6}]
    dict set parameters ibias_level [dict get $figures supply ibias_v]
    dict for {name value} $parameters {
        if {![results::finite $value] || ($value <= 0 && $name ni {offset32 offset32_2v5 supply_off})} {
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
