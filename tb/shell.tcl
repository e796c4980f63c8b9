set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build tb shell]
file mkdir $build

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    puts stderr "no sources in rtl/"
    exit 1
}

# bench, top module, sources
set benches [list \
    fifo [list fifo_tb [list {*}[lmap name {hydas_fifo hydas_sync hydas_reset_sync} {file join $root rtl $name.sv}] [file join $root tb fifo_tb.sv]]] \
    registers [list registers_tb [list {*}$sources [file join $root tb registers_tb.sv]]]]

set status 0
foreach {bench setup} $benches {
    lassign $setup top files
    set image [file join $build $bench.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} log]} {
        puts stderr $log
        puts "$bench: compilation failed"
        set status 1
        continue
    }
    if {[catch {exec vvp -n $image 2>@1} log]} {
        puts stderr $log
        puts "$bench: simulation failed"
        set status 1
        continue
    }
    if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
        puts stderr $log
        puts "$bench: no failures figure"
        set status 1
        continue
    }
    foreach line [split $log \n] {
        if {$line ne "" && ![string match {*\$finish called*} $line] && ![string match "failures = *" $line]} {
            puts "$bench: $line"
        }
    }
    puts "$bench: failures = $failures"
    if {$failures != 0} {
        set status 1
    }
}
exit $status
