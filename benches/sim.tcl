# tclsh benches/sim.tcl DECK ?-corner tt? ?-param name=value ...? ?-dir FOLDER?
source [file join [file dirname [info script]] lib ngspice.tcl]

set deck [lindex $argv 0]
if {$deck eq "" || ![file exists $deck]} {
    puts stderr "usage: tclsh benches/sim.tcl DECK ?-corner tt? ?-param name=value? ?-dir FOLDER?"
    exit 2
}
set params [dict create]
set folder ""
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        -corner { set ::env(HYDAS_CORNER) $value }
        -param {
            lassign [split $value =] name number
            dict set params $name $number
        }
        -dir { set folder $value }
        default { puts stderr "unknown option $option"; exit 2 }
    }
}
if {$folder eq "" && [info exists ::env(SIGNOFF_DIR)]} {
    set folder [file join $::env(SIGNOFF_DIR) [file rootname [file tail $deck]]]
}
if {$folder eq ""} {
    set folder [file join $ngspice::root build sim [file rootname [file tail $deck]] [ngspice::corner]]
}

if {[catch {ngspice::run $deck $folder $params} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures { puts "$name = $value" }
puts "run folder: $folder"
print_cpu
