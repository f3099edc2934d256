#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval trim::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
}

proc trim::bench::deck {code header netlist root} {
    set lines [list "* trim point, code $code" {*}[results::follower $header $netlist $root [list code $code]]]
    lappend lines \
        ".control" \
        "op" \
        "let offset_mv = (v(out) - v(vref)) * 1000" \
        "print offset_mv" \
        ".endc" \
        ".end"
    join $lines \n
}

proc trim::bench::measure {root header netlist folder code} {
    variable count
    set name [format point%02d_code%d [incr count] $code]
    set log [results::simulate $folder $name [deck $code $header $netlist $root]]
    if {[catch {results::figure $log offset_mv} offset]} {
        error "code $code: $offset, see $log"
    }
    if {[string match "*Transient op finished*" [results::contents $log]]} {
        puts stderr "trim: code $code converged only through the transient operating point"
    }
    return $offset
}

proc trim::bench::main {} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set measure [list [namespace current]::measure $root [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)] [file normalize $::env(SIGNOFF_DIR)]]
    puts [trim::report [trim::search $measure]]
}

proc trim::bench::sample {} {
    set words [list]
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        lappend words $::env(SIGNOFF_CORNER)
    }
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        lappend words "seed $::env(SIGNOFF_SEED)"
    }
    join $words ", "
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::bench::main} message]} {
        set sample [trim::bench::sample]
        puts stderr "trim[expr {$sample eq "" ? "" : " ($sample)"}]: [string map {\n " "} $message]"
        exit 1
    }
}
