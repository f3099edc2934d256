source [file join [file dirname [file dirname [file normalize [info script]]]] benches results.tcl]

namespace eval trim {
    variable lowest 0
    variable highest 63
    variable centre 32
    # taken at out in either mode, so 0.5 uV at the input in the 2.5 V mode
    variable tolerance_mv 0.001
    variable extremes {-40 105}
}

# the search

# Codes are ranked by |offset|, then by distance from code 32, then by the code
# itself, so the pick never depends on the order in which codes were measured.

proc trim::rank {code offset} {
    variable centre
    list [expr {abs($offset)}] [expr {abs($code - $centre)}] $code
}

proc trim::ahead {code offset other other_offset} {
    foreach a [rank $code $offset] b [rank $other $other_offset] {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

proc trim::best {points} {
    set chosen ""
    dict for {code offset} $points {
        if {$chosen eq "" || [ahead $code $offset $chosen [dict get $points $chosen]]} {
            set chosen $code
        }
    }
    return $chosen
}

proc trim::clamp {code low high} {
    expr {min(max($code, $low), $high)}
}

proc trim::predict {code offset step low high} {
    if {$step == 0} {
        return ""
    }
    set guess [expr {$code - $offset / $step}]
    if {![results::finite $guess]} {
        return ""
    }
    clamp [expr {round($guess)}] $low $high
}

proc trim::call {measure code} {
    set offset [{*}$measure $code]
    if {![results::finite $offset]} {
        error "code $code gave no offset (\"$offset\")"
    }
    expr {double($offset)}
}

proc trim::measure {measure points_name code} {
    upvar 1 $points_name points
    if {![dict exists $points $code]} {
        dict set points $code [call $measure $code]
    }
    dict get $points $code
}

proc trim::search {measure} {
    variable lowest
    variable highest
    variable centre
    variable tolerance_mv
    set points [dict create]

    # ends of both halves
    set before [measure $measure points $centre]
    set low [measure $measure points $lowest]
    set high [measure $measure points $highest]
    set below [measure $measure points [expr {$centre - 1}]]
    if {$low == $high} {
        error "the trim has no effect: codes $lowest and $highest both give $low mV"
    }

    # Each half is predicted from its own ends, because the step at the msb
    # transition can differ from the others.
    set lower_step [expr {($below - $low) / double($centre - 1 - $lowest)}]
    set guess [predict [expr {$centre - 1}] $below $lower_step $lowest [expr {$centre - 1}]]
    if {$guess ne ""} {
        measure $measure points $guess
    }
    set upper_step [expr {($high - $before) / double($highest - $centre)}]
    set guess [predict $centre $before $upper_step $centre $highest]
    if {$guess ne ""} {
        measure $measure points $guess
    }

    # walk to neighbours
    set code [best $points]
    while 1 {
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= $lowest && $neighbour <= $highest} {
                measure $measure points $neighbour
            }
        }
        set next [best $points]
        if {$next == $code} {
            break
        }
        set code $next
    }

    # sample kept
    set again [call $measure $centre]
    if {abs($again - $before) > $tolerance_mv} {
        error [format "code %d moved from %.6f mV to %.6f mV, so the mismatch sample was not kept" $centre $before $again]
    }

    dict create before $before after [dict get $points $code] code $code \
        code0 $low code31 $below code32 $before code63 $high \
        again $again points [dict size $points]
}

# the report

proc trim::step {code0 code63} {
    variable lowest
    variable highest
    expr {($code0 - $code63) / double($highest - $lowest)}
}

proc trim::reach {result} {
    dict with result {
        dict create \
            reach_down [expr {$code0 - $code32}] \
            reach_up [expr {$code32 - $code63}] \
            msb_step [expr {$code31 - $code32}] \
            step [step $code0 $code63]
    }
}

# over temperature

proc trim::tag {temp} {
    string map {- m . p} $temp
}

# offsets is a dict of temperature in C to offset in mV, the result is in uV/C
proc trim::drift {offsets} {
    if {[dict size $offsets] < 2} {
        error "the drift needs offsets at two temperatures or more, not \"$offsets\""
    }
    dict for {temp offset} $offsets {
        if {![results::finite $temp] || ![results::finite $offset]} {
            error "no drift from $temp C and \"$offset\" mV"
        }
    }
    set temps [dict keys $offsets]
    set values [dict values $offsets]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    expr {1000.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $span}
}

# points holds the offsets of one ngspice run, by role (trimmed, code0, code63) and temperature
proc trim::kept {result points reference} {
    variable tolerance_mv
    foreach {role key} {trimmed after code0 code0 code63 code63} {
        set search [dict get $result $key]
        set again [dict get $points $role $reference]
        if {abs($again - $search) > $tolerance_mv} {
            error [format "%s gave %.6f mV in the search and %.6f mV over temperature, so the mismatch sample was not kept" \
                $role $search $again]
        }
    }
}

proc trim::temperature {points} {
    variable extremes
    set figures [dict create drift [drift [dict get $points trimmed]]]
    foreach temp $extremes {
        dict set figures offset_[tag $temp] [dict get $points trimmed $temp]
        dict set figures step_[tag $temp] [step [dict get $points code0 $temp] [dict get $points code63 $temp]]
    }
    return $figures
}

# quantity names the figures of the search, offset from vref or error from the mode's level
proc trim::report {result {points {}} {quantity offset}} {
    variable extremes
    set result [dict merge $result [reach $result]]
    set names [list \
        ${quantity}_before_mv before ${quantity}_after_mv after code code \
        ${quantity}_code0_mv code0 ${quantity}_code31_mv code31 \
        ${quantity}_code32_mv code32 ${quantity}_code63_mv code63 \
        reach_down_mv reach_down reach_up_mv reach_up msb_step_mv msb_step step_mv step]
    if {[dict size $points] > 0} {
        set result [dict merge $result [temperature $points]]
        foreach temp $extremes {
            lappend names offset_[tag $temp]_mv offset_[tag $temp]
        }
        lappend names drift_uv_per_c drift
        foreach temp $extremes {
            lappend names step_[tag $temp]_mv step_[tag $temp]
        }
    }
    set lines [list]
    foreach {name key} $names {
        set value [dict get $result $key]
        if {$key ne "code"} {
            set value [format %.6f $value]
        }
        lappend lines "$name = $value"
    }
    join $lines \n
}
