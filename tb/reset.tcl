set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib cpu.tcl]
set build [file join $root build tb reset]
file mkdir $build
set image [file join $build reset.vvp]
file delete -force $image

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    puts stderr "no sources in rtl/"
    exit 1
}

if {[catch {exec iverilog -g2012 -s reset_tb -o $image {*}$sources [file join $root tb reset_tb.sv] 2>@1} log]} {
    puts stderr $log
    puts stderr "compilation failed"
    exit 1
}

if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr $log
    puts stderr "simulation failed"
    exit 1
}

set figures [regexp -all -inline -line {^unknown_outputs = (\d+)$} $log]
if {[llength $figures] != 2} {
    puts stderr $log
    puts stderr "no unknown_outputs figure in the simulation log"
    exit 1
}
puts "unknown_outputs = [lindex $figures 1]"
print_cpu
