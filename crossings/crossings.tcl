#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config crossings/tutti_buffer.toml
set folder build/crossings

# name, corner, temperature, supply
set crossings {
    ss_105c_3v0         ss_cold        105 3.0
    ss_105c_3v6         ss_cold        105 3.6
    ff_m40c_3v0         ff_hot         -40 3.0
    ff_m40c_3v6         ff_hot         -40 3.6
    ff_105c_3v0         ff_hot         105 3.0
    tt_m40c_3v0         tt             -40 3.0
    tt_105c_3v6         tt             105 3.6
    ss_rc_low_m40c_3v0  ss_cold_rc_low -40 3.0
    ff_rc_high_105c_3v6 ff_hot_rc_high 105 3.6
}

# the shortest bench of each block
set benches {loop follow classab short wakeup}

# rows of the configuration and everything it includes
proc read_rows {path} {
    set rows {}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set row ""
    foreach line $lines {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set rows [dict merge $rows [read_rows $included]]
        } elseif {[regexp {^\[\[spec\]\]} $line]} {
            set row pending
        } elseif {[regexp {^\[} $line]} {
            set row ""
        } elseif {$row eq "pending" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            set row $name
            dict set rows $row scope "every corner"
            dict set rows $row stretch 0
        } elseif {$row ni {"" pending} && [regexp {^figure\s*=\s*"([^"]+)"} $line -> figure]} {
            dict set rows $row figure $figure
        } elseif {$row ni {"" pending} && [regexp {^stretch\s*=\s*true} $line]} {
            dict set rows $row stretch 1
        } elseif {$row ni {"" pending} && [regexp {^(corners|at)\s*=\s*(.+)$} $line -> key value]} {
            set value [string map {\" "" \{ "" \} "" \[ "" \] ""} $value]
            set scope [dict get $rows $row scope]
            if {$scope eq "every corner"} {
                dict set rows $row scope "$key $value"
            } else {
                dict set rows $row scope "$scope, $key $value"
            }
        }
    }
    return $rows
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# one run, its log and its figures
proc run {config folder name bench options} {
    set command [list signoff sim $config $bench {*}$options]
    set out [file join $folder $name $bench]
    file mkdir [file join $folder $name]
    set status 0
    try {
        set output [exec {*}$command --out $out 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    } on error {output} {
        set status crashed
    }
    regsub {\nchild process exited abnormally$} $output "" output
    set channel [open $out.log w]
    puts $channel "\$ $command"
    puts $channel $output
    close $channel
    puts "\$ $command"
    puts $output
    flush stdout

    set figures {}
    set verdicts {}
    set problems {}
    # a bench run at several trim codes prints one line a code
    foreach {line where list} [regexp -all -inline -line "^$bench (\[^:\]*): (\\w+=.*)\$" $output] {
        set suffix [expr {[regexp {code=(\d+)} $where -> code] ? " at code $code" : ""}]
        foreach pair [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value] && [is_number $value]} {
                dict set figures $figure$suffix $value
            } else {
                lappend problems "unreadable figure '[string trim $pair]'"
            }
        }
    }
    if {[dict size $figures] == 0} {
        lappend problems "no figure, see $out.log"
    }
    foreach {line row verdict rest} [regexp -all -inline -line {^row (\w+), (\w+) [^:]*: (.*)$} $output] {
        if {$verdict ni {met missed}} {
            lappend problems "row $row $verdict"
        } elseif {![regexp {^(\S+) (\S+) \(([^)]*)\)} $rest -> value unit limit] || ![is_number $value]} {
            lappend problems "row $row unreadable"
        } else {
            dict set verdicts $row [list $verdict $value $unit $limit $rest]
        }
    }
    set missed [llength [lsearch -all -index 0 -exact [dict values $verdicts] missed]]
    if {$status ne "0" && ($missed == 0 || $status eq "crashed")} {
        lappend problems "signoff sim exited with status $status"
    }
    dict create command $command figures $figures verdicts $verdicts problems $problems
}

# reStructuredText list-table
proc table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach cells [linsert $rows 0 $header] {
        set first 1
        foreach cell $cells {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    join $lines \n
}

file delete -force $folder
file mkdir $folder
set rows [read_rows $config]
set results {}
set started [clock seconds]
foreach {name corner temp vdd} $crossings {
    set options [list --corner $corner --at temp=$temp --at vdd=$vdd]
    foreach bench $benches {
        dict set results $name $bench [run $config $folder $name $bench $options]
    }
}
set seconds [expr {[clock seconds] - $started}]

# crossings and their options
set text {}
set labels {}
set body {}
foreach {name corner temp vdd} $crossings {
    lappend body [list $name "``--corner $corner --at temp=$temp --at vdd=$vdd``"]
    lappend labels $name
}
lappend text "Crossings\n~~~~~~~~~\n"
lappend text "[table {30 70} {Crossing Options} $body]\n"

# figure tables, one for each bench
foreach bench $benches {
    set names {}
    foreach name $labels {
        foreach figure [dict keys [dict get $results $name $bench figures]] {
            if {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    set body {}
    foreach figure $names {
        set cells [list $figure]
        foreach name $labels {
            set result [dict get $results $name $bench]
            if {![dict exists $result figures $figure]} {
                lappend cells none
                continue
            }
            set cell [dict get $result figures $figure]
            dict for {row verdict} [dict get $result verdicts] {
                if {[lindex $verdict 0] eq "missed" && [dict exists $rows $row figure]
                        && [dict get $rows $row figure] eq "$bench.[lindex $figure 0]"} {
                    append cell ", misses $row"
                }
            }
            lappend cells $cell
        }
        lappend body $cells
    }
    set cells [list run]
    foreach name $labels {
        set problems [dict get $results $name $bench problems]
        lappend cells [expr {[llength $problems] ? "failed: [join $problems {, }]" : "ok"}]
    }
    lappend body $cells
    set widths [string trim "19[string repeat { 9} [llength $labels]]"]
    lappend text "$bench\n[string repeat ~ [string length $bench]]\n"
    lappend text "``signoff sim $config $bench`` with the options of each crossing.\n"
    lappend text "[table $widths [list Figure {*}$labels] $body]\n"
}

# rows against their limits
set body {}
set misses {}
set failures {}
foreach row [dict keys $rows] {
    set values {}
    set missed_at {}
    foreach {name corner temp vdd} $crossings {
        foreach bench $benches {
            set result [dict get $results $name $bench]
            if {![dict exists $result verdicts $row]} {
                continue
            }
            lassign [dict get $result verdicts $row] verdict value unit limit rest
            lappend values $value
            if {$verdict eq "missed"} {
                lappend missed_at "$name ($value $unit)"
                lappend misses "$row missed: $rest\n  [dict get $result command]"
            }
        }
    }
    if {[llength $values] == 0} {
        continue
    }
    set values [lsort -real $values]
    if {[dict get $rows $row stretch]} {
        append unit " (stretch)"
    }
    lappend body [list $row [dict get $rows $row figure] "$limit $unit" [dict get $rows $row scope] \
        [format %.4g [lindex $values 0]] [format %.4g [lindex $values end]] \
        [expr {[llength $missed_at] ? [join $missed_at {, }] : "none"}]]
}
foreach {name -} [dict get $results] {
    foreach bench $benches {
        set result [dict get $results $name $bench]
        if {[llength [dict get $result problems]] > 0} {
            lappend failures "[join [dict get $result problems] {, }]\n  [dict get $result command]"
        }
    }
}
lappend text "Rows\n~~~~\n"
lappend text "[table {18 18 12 16 9 9 18} {Row Figure Limit "Row's own scope" Least Greatest "Missed at"} $body]\n"

set channel [open [file join $folder table.rst] w]
puts $channel ".. generated by make crossings (crossings/crossings.tcl) as build/crossings/table.rst, not edited by hand\n"
puts -nonewline $channel [join $text \n]
close $channel

# summary
puts "\ncrossings: [llength [dict keys $results]] crossings, [llength $benches] benches, $seconds s"
puts "crossings: [llength $misses] rows missed"
foreach miss $misses {
    puts "  $miss"
}
puts "crossings: [llength $failures] runs failed"
foreach failure $failures {
    puts "  $failure"
}
puts "crossings: figures in [file join $folder table.rst]"
exit [expr {[llength $failures] > 0}]
