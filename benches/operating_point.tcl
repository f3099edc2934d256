#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "operating_point: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file normalize $env(SIGNOFF_DIR)]
set deck [file join $folder operating_point.sp]
set log [file join $folder operating_point.log]

# deck
set lines [list "* operating point at code 32"]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root cells tutti_amp.spice] \
        [file join $root cells tutti_buffer.spice] \
        [file join $root benches fixture.sp]] {
    lappend lines ".include \"[file normalize $path]\""
}
lappend lines \
    "xdut avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 tutti_buffer" \
    "vpd pd_s 0 0" \
    "rpd pd_s pd 1k" \
    ".control" \
    "op" \
    "print v(out)" \
    ".endc" \
    ".end"
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# run
# ngspice writes its notes and warnings on stderr, so both streams go to the log.
cd $folder
if {[catch {exec stdbuf -oL ngspice -b $deck < /dev/null >& $log} message]} {
    fail "ngspice failed ($message), see $log"
}
if {[catch {open $log r} channel]} {
    fail "cannot read $log: $channel"
}
set text [read $channel]
close $channel

# the point must exist
if {![regexp -line {^v\(out\) = (\S+)$} $text - out] || ![string is double -strict $out]} {
    fail "no operating point in $log"
}
if {[regexp -line -nocase {^.*(error|dc solution failed|op failed|aborted|could not be simulated).*$} $text line]} {
    fail "[string trim $line], see $log"
}

# fallbacks
# Every retry after plain Newton iteration is counted, because ngspice starts one only when Newton has failed.
set count 0
foreach line [split $text \n] {
    if {[regexp -nocase {starting .*gmin stepping|starting source stepping|transient op started|singular matrix} $line]} {
        incr count
    }
}
puts "fallback_messages = $count"
