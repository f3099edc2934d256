set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, so that one file's procs and state cannot reach another.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output
    puts $output
    if {[regexp -line {^[^:]+:\tTotal\t[0-9]+\tPassed\t([0-9]+)\tSkipped\t[0-9]+\tFailed\t([0-9]+)$} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $file] ended before its summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
