# tclsh benches/retrain.tcl
source [file join [file dirname [info script]] lib script.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build retrain [ngspice::corner]]
}
file mkdir $work

# idle is entered at this process, 1.26 V and -40 C, and left at the corner itself
set entry {vdd 1.26 vddq 1.26 temp -40}

# the corner's header with the entry condition's supply and temperature
proc entry_header {text} {
    global entry
    set count 0
    incr count [regsub -line {^\.temp\s+\S+$} $text ".temp [dict get $entry temp]" text]
    incr count [regsub -line {^\.param\s+vdd\s*=\s*\S+$} $text ".param vdd=[dict get $entry vdd]" text]
    incr count [regsub -line {^\.param\s+vddq\s*=\s*\S+$} $text ".param vddq=[dict get $entry vddq]" text]
    if {$count != 3} {
        error "the corner's header has no single .temp, vdd and vddq line to change ($count found)"
    }
    return $text
}

# block benches and step responses at both conditions, side by side
set changed {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_VDDQ SIGNOFF_TEMP}
set saved [dict create]
foreach name $changed {
    if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
}
set conditions {}
foreach condition {entry exit} {
    set folder [file join $work $condition]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    if {$condition eq "entry"} {
        set header [file join $work entry_header.spice]
        ngspice::spit $header [entry_header [ngspice::header]]
        set ::env(SIGNOFF_HEADER) $header
        dict for {name value} $entry { set ::env(SIGNOFF_[string toupper $name]) $value }
    }
    set log [file join $work $condition.log]
    set channel [open "|tclsh [list [file join $root benches lane.tcl]] -tables-only -workers 2 >& [list $log]" w]
    dict set conditions $condition [list $channel $log]
    foreach name $changed {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } elseif {[info exists ::env($name)]} {
            unset ::env($name)
        }
    }
}
set settle 0.0
dict for {condition entry_item} $conditions {
    lassign $entry_item channel log
    if {[catch {close $channel} message]} {
        puts stderr [ngspice::slurp $log]
        error "blocks at the $condition condition failed: $message"
    }
    set text [ngspice::slurp $log]
    if {![regexp -line {^dac_settle_settle_ns = (\S+)$} $text -> value]} {
        error "blocks at the $condition condition printed no DAC settling"
    }
    say ${condition}_dac_settle_ns $value
    set settle [expr {max($settle, $value)}]
    foreach name {strobe_dly_delay_code_0_ps slicer_decision_ps} {
        if {[regexp -line "^$name = (\\S+)$" $text -> value]} { say ${condition}_$name $value }
    }
}

# the reference's training at entry and retrain at exit
echo_figures [python model.cli retrain [file join $work entry] [file join $work exit] $work \
    --dac-settle-ns $settle]

# the RTL on the same tables, reset then idle exit
logic_on_case [file join $work logic cases] retrain
echo_figures [python model.cli rtl-retrain $work]
print_cpu
