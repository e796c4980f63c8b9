# the codes at which the block sets measure strobe_dly, in the order that its
# deck steps through them with bits=1
set line_codes {0 1 2 4 8 16 32 48 63}

# The 64 DLY delays in ps from a dict of the delays at line_codes. DLY5 and
# DLY4 load every stage of the line (two plate units and one), DLY3 to DLY0 one
# unit on 8, 4, 2 and 1 stages, and a unit adds less delay to a stage that
# carries more, so the plain sum of the bit weights runs long at the upper
# codes. Each quarter of equal DLY5 and DLY4 starts at its measured first code
# and adds the code 0 weights of DLY3 to DLY0, scaled by the quarter's step of
# one unit a stage: the next quarter's first code less its own, over code 16
# less code 0, and in the last quarter code 63 less 48 over the four weights.
proc line_delays {measured} {
    global line_codes
    foreach code $line_codes {
        if {![dict exists $measured $code]} {
            error "strobe_dly bench printed no delay at code $code"
        }
        if {![string is double -strict [dict get $measured $code]]} {
            error "strobe_dly bench printed '[dict get $measured $code]' at code $code"
        }
    }
    set base [dict get $measured 0]
    set weights {}
    foreach code {1 2 4 8} { lappend weights [expr {[dict get $measured $code] - $base}] }
    set low [expr {[::tcl::mathop::+ {*}$weights]}]
    set unit [expr {[dict get $measured 16] - $base}]
    if {$unit <= 0 || $low <= 0} {
        error "strobe_dly bench's delays do not rise with DLY4 or with DLY3 to DLY0"
    }

    set delays {}
    for {set code 0} {$code < 64} {incr code} {
        set first [expr {$code & 48}]
        if {$first < 48} {
            set scale [expr {([dict get $measured [expr {$first + 16}]] - [dict get $measured $first]) / $unit}]
        } else {
            set scale [expr {([dict get $measured 63] - [dict get $measured 48]) / $low}]
        }
        set delay [dict get $measured $first]
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$code >> $bit & 1} { set delay [expr {$delay + $scale * [lindex $weights $bit]}] }
        }
        lappend delays [format %.2f $delay]
    }
    return $delays
}
