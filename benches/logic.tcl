# tclsh benches/logic.tcl ?-cases FOLDER? ?CASE ...?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib cpu.tcl]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
set prepared ""
if {[lindex $argv 0] eq "-cases"} {
    set prepared [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set names $argv
set workers 3

proc fail {message} {
    puts stderr $message
    exit 1
}

foreach tool {python3 verilator make g++} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# cases and the reference's results, unless another bench wrote them
if {$prepared ne ""} {
    if {[llength $names] == 0} {
        fail "name the prepared cases"
    }
    foreach name $names {
        if {![file exists [file join $prepared $name expected.txt]]} {
            fail "no case $name in $prepared"
        }
    }
    set cases $prepared
    set out [file dirname $prepared]
} else {
    file mkdir $out
    set cases [file join $out cases]
    if {[catch {exec python3 [file join $root tb cases.py] $cases {*}$names 2>@1} log]} {
        puts stderr $log
        fail "case generation failed"
    }
    puts $log
    if {[llength $names] == 0} {
        set names [lmap line [split [string trim $log] \n] {lindex [split $line :] 0}]
    }
}

# worst-case word clocks at the register defaults
set registers [file join $root rtl hydas_registers.sv]
set handle [open $registers]
set source [read $handle]
close $handle
if {![regexp {timeout_reset <= 10'd(\d+);} $source -> timeout_reset]
    || ![regexp {timeout_retrain <= 10'd(\d+);} $source -> timeout_retrain]
    || ![regexp {wait_words <= 6'd(\d+);} $source -> wait_words]} {
    fail "no register defaults in $registers"
}
set script [join [list \
    "import sys" \
    "sys.path.insert(0, '$root')" \
    "from model import training" \
    "timing = training.Timing($wait_words)" \
    "print(timing.budget($timeout_reset), timing.budget($timeout_retrain, retrain=True))"] \n]
if {[catch {exec python3 -c $script 2>@1} budgets] || [llength $budgets] != 2} {
    puts stderr $budgets
    fail "no word-clock budget from the model"
}
lassign $budgets budget_reset budget_retrain

# verilator model, built once
set objects [file join $out obj]
file delete -force $objects
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    fail "no sources in rtl/"
}
set started [clock milliseconds]
if {[catch {exec verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
        -Wno-ZERODLY --top-module logic_tb -Mdir $objects -o logic_tb -CFLAGS -O1 -j $workers \
        {*}$sources [file join $root tb hydas_standin.sv] [file join $root tb logic_tb.sv] 2>@1} log]} {
    puts stderr $log
    fail "verilator build failed"
}
puts [format "build_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
set binary [file join $objects logic_tb]

# cases, at most three at once
# the testbench stops a phase that runs past its worst-case word clocks.
set limit_reset [expr {$budget_reset + 4096}]
set limit_retrain [expr {$budget_retrain + 4096}]
set queue $names
set running 0
array set output {}

proc launch {} {
    global queue running binary cases limit_reset limit_retrain output workers
    while {$running < $workers && [llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set command [list $binary +case=[file join $cases $name] +limit_reset=$limit_reset \
            +limit_retrain=$limit_retrain]
        set channel [open "|$command 2>@1"]
        fconfigure $channel -blocking 0
        set output($name) ""
        fileevent $channel readable [list collect $channel $name]
        incr running
    }
}

proc collect {channel name} {
    global running output finished
    append output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        lappend finished [list $name $status]
        incr running -1
        launch
    }
}

set finished {}
set started [clock milliseconds]
launch
while {[llength $finished] < [llength $names]} {
    vwait finished
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# failures and word clocks per case
set failures 0
set crashed 0
set measured_reset 0
set measured_retrain 0
foreach name $names {
    set text $output($name)
    set events {}
    set handle [open [file join $cases $name case.txt]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^phase (\d+) (\S+)$} $line -> index event]} {
            dict set events $index $event
        }
    }
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\S+ phase (\d+) words (\d+)$} $line -> index words]} {
            if {[dict exists $events $index] && [dict get $events $index] eq "retrain"} {
                set measured_retrain [expr {max($measured_retrain, $words)}]
            } else {
                set measured_reset [expr {max($measured_reset, $words)}]
            }
        } elseif {$line ne "" && ![string match "- *" $line] && ![regexp {^case } $line]} {
            puts $line
        }
    }
    if {[regexp -line "^case [string map {. \\.} $name] failures (\\d+)$" $text -> count]} {
        puts "$name: failures $count"
        incr failures $count
    } else {
        puts "$name: did not run to its end"
        incr failures
        incr crashed
    }
}

puts [format "run_seconds = %.1f" $seconds]
puts "failures = $failures"
puts "word_clocks_reset = $budget_reset"
puts "word_clocks_retrain = $budget_retrain"
puts "measured_word_clocks_reset = $measured_reset"
puts "measured_word_clocks_retrain = $measured_retrain"
print_cpu
if {$crashed > 0} {
    exit 1
}
