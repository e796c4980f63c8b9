# figures, the model's Python and the logic testbench for the bench scripts
source [file join [file dirname [info script]] ngspice.tcl]

set root $ngspice::root
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set ::env(PYTHONPATH) $root

proc say {name value} {
    puts "$name = $value"
    flush stdout
}

proc python {args} {
    global python root
    set here [pwd]
    cd $root
    set failed [catch {exec $python -m {*}$args 2>@ stderr} output]
    cd $here
    if {$failed} { error "python -m [lindex $args 0] failed: $output" }
    return $output
}

proc echo_figures {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s+=\s+\S+\s*$} $line]} { puts $line }
    }
    flush stdout
}

# the RTL on a case that the model wrote; prints its mismatches with the reference
proc logic_on_case {cases name} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec tclsh benches/logic.tcl -cases $cases $name 2>@ stderr} output]
    cd $here
    if {$failed} { error "logic testbench on the $name case failed: $output" }
    if {![regexp -line {^failures = (\d+)$} $output -> count]} {
        error "logic testbench on the $name case printed no failure count"
    }
    say rtl_reference_mismatches $count
}
