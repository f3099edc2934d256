namespace eval results {
    # ngspice lines that void a run
    variable faults {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {Unable to open input file}
        {^Undefined parameter}
        {^Too (few|many) parameters for subcircuit}
    }
}

proc results::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc results::finite {value} {
    expr {[string is double -strict $value] && $value > -1e300 && $value < 1e300}
}

# a deck that prints a measure prints it twice, once from meas and once from print,
# so agreeing copies can be allowed
proc results::parse {text name {copies 0}} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)(.*)$} $line -> word rest] || ![string equal -nocase $word $name]} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value]} {
            error "garbled result line \"[string trim $line]\""
        }
        if {![number $value] || [scan $value %g real] != 1 || ![finite $real]} {
            error "$name is not a number (\"$value\")"
        }
        lappend values $real
    }
    if {[llength $values] == 0} {
        error "the result holds no $name"
    }
    set first [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {!$copies || abs($value - $first) > 1e-6 * abs($first)} {
            error "$name appears [llength $values] times in the result"
        }
    }
    return $first
}

proc results::log_error {text} {
    variable faults
    foreach line [split $text \n] {
        foreach pattern $faults {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

proc results::contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc results::figure {path name {copies 0}} {
    if {![file isfile $path]} {
        error "the result $path is missing"
    }
    set text [contents $path]
    set fault [log_error $text]
    if {$fault ne ""} {
        error "ngspice: $fault"
    }
    parse $text $name $copies
}
