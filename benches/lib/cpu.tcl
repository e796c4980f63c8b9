# CPU seconds of this process and of every child that it has waited for, read
# from /proc/self/stat: utime, stime, cutime and cstime, its 14th to 17th fields
proc cpu_seconds {} {
    global cpu_ticks
    if {![info exists cpu_ticks]} { set cpu_ticks [exec getconf CLK_TCK] }
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set total 0
    foreach index {11 12 13 14} { incr total [lindex $fields $index] }
    return [expr {double($total) / $cpu_ticks}]
}

# the bench's own figure: every simulation and script that it ran, as children
# that it waited for
proc print_cpu {} {
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    flush stdout
}
