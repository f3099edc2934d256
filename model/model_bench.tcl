#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] fit.tcl]

proc model::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set circuit [transistors $header [file normalize $::env(SIGNOFF_NETLIST)]]

    # block benches
    set figures [dict create]
    dict set figures loop [simulate $folder loop [deck benches/loop.sp $circuit] {dc_gain_db ugb_mhz phase_margin_deg}]
    foreach code {0 32 63} {
        dict set figures code$code [simulate $folder follow_code$code [deck benches/follow.sp $circuit [list code $code]] error_mv]
    }
    dict set figures short [simulate $folder short [deck benches/short.sp $circuit] {isc_source_ma isc_sink_ma}]
    dict set figures step [simulate $folder step [deck benches/step.sp $circuit] slew_v_us]
    dict set figures bias_wake [simulate $folder bias_wake [deck benches/bias_wake.sp $circuit] {bias_ready_us trim_ready_us}]
    dict set figures supply [simulate $folder supply [deck benches/supply.sp $circuit] {idd_ua load_ua ibias_v}]
    dict set figures powerdown [simulate $folder powerdown [deck benches/powerdown.sp $circuit] ipd_ua]
    dict set figures pulldown [simulate $folder pulldown [deck benches/pulldown.sp $circuit] pulldown_kohm]
    set parameters [parameters $figures]

    # the same wake-up, transistors against the model, at both ends of the trim and at code 32
    set model_circuit [behavioural $header $parameters]
    set times {}
    set errors {}
    foreach code {0 32 63} {
        set transistor [dict get [simulate $folder wakeup_transistors_code$code \
            [deck benches/wakeup.sp $circuit [list code $code]] wake_us] wake_us]
        set model [dict get [simulate $folder wakeup_model_code$code \
            [deck benches/wakeup.sp $model_circuit [list code $code] 0] wake_us] wake_us]
        dict set times $code [list $transistor $model]
        dict set errors $code [wake_error $transistor $model]
    }

    set lines {}
    foreach {figure key scale} {
        gain_db gain db pole1_hz pole1 1 pole2_hz pole2 1 slew_v_us slew_rate 1e-6
        offset32_mv offset32 1e3 step_mv step 1e3 source_limit_ma source_limit 1e3 sink_limit_ma sink_limit 1e3
        bias_ready_us bias_ready 1e6 trim_ready_us trim_ready 1e6 supply_on_ua supply_on 1e6 supply_off_na supply_off 1e9
        pull_down_kohm pull_down 1e-3 ibias_level_v ibias_level 1
    } {
        set value [dict get $parameters $key]
        set value [expr {$scale eq "db" ? 20 * log10($value) : $value * $scale}]
        lappend lines "$figure = [format %.6g $value]"
    }
    dict for {code pair} $times {
        lassign $pair transistor model
        lappend lines "transistor_wake_code${code}_us = [format %.6g $transistor]" \
            "model_wake_code${code}_us = [format %.6g $model]" \
            "wake_error_code${code}_pct = [format %.4f [dict get $errors $code]]"
    }
    lappend lines "wake_error_pct = [format %.4f [worst $errors]]"
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [model::main]} message]} {
        puts stderr "model: [string map {\n " "} $message]"
        exit 1
    }
}
