# tclsh benches/lane.tcl ?-blocks-only?
source [file join [file dirname [info script]] lib ngspice.tcl]

set root $ngspice::root
set corner [ngspice::corner]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build lane $corner]
}
file mkdir $work
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set vdd [ngspice::param vdd]
set vddq [ngspice::param vddq]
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

# block benches, each printing its own figures under the block's prefix
set block_benches {
    pod_driver {benches/pod_driver.sp}
    pad_rx {benches/pad_rx.sp}
    rx_bias {benches/rx_bias.sp}
    ctle {benches/ctle.sp}
    strobe_rx {benches/strobe_rx.sp}
    strobe_dly {benches/strobe_dly.sp}
    clk_buf {benches/clk_buf.sp}
    clk_div {benches/clk_div.sp}
    slicer {benches/slicer.sp}
    dac {benches/dac.sp}
    demux {benches/demux.sp}
    channel {benches/channel_s21.sp}
}
set blocks [dict create]
dict for {block deck} $block_benches {
    set figures [ngspice::run [file join $root $deck] [file join $work blocks $block]]
    dict set blocks $block $figures
    dict for {name value} $figures { say ${block}_$name $value }
}

# data path step responses, one run per boost code
set launches {1e-09 9e-09 17e-09}
set step_files {}
for {set boost 0} {$boost < 8} {incr boost} {
    set folder [file join $work step $boost]
    file mkdir $folder
    python model.cli controls $folder --boost $boost
    set params [dict create tvictim [lindex $launches 0] tleft [lindex $launches 1] \
        tright [lindex $launches 2] tstop 25e-9]
    set figures [ngspice::run [file join $root benches step.sp] $folder $params]
    ngspice::require $figures step_swing_mv "step response at boost $boost"
    say step_swing_mv_$boost [dict get $figures step_swing_mv]
    lappend step_files [file join step $boost step.txt]
}

# clock path at DLY code 0
set folder [file join $work strobe]
file mkdir $folder
python model.cli controls $folder
set launch 3e-09
ngspice::run [file join $root benches strobe_path.sp] $folder [dict create tlaunch $launch tstop 12e-9]

# block results for the model
set slicer [dict get $blocks slicer]
set dac [dict get $blocks dac]
set delay [dict get $blocks strobe_dly]
ngspice::require $slicer {offset_mv_0 offset_mv_1 offset_mv_2 thr_gain} "slicer bench"
ngspice::require $dac {span_low_mv span_high_mv} "dac bench"
set delays {}
for {set code 0} {$code < 64} {incr code} {
    ngspice::require $delay delay_code_${code}_ps "strobe_dly bench"
    lappend delays [dict get $delay delay_code_${code}_ps]
}
set offsets [list [dict get $slicer offset_mv_0] [dict get $slicer offset_mv_1] [dict get $slicer offset_mv_2]]
set blocks_json [subst {\{
  "launches": \[[join $launches ", "]\],
  "step_files": \["[join $step_files {", "}]"\],
  "strobe_file": "strobe/strobe.txt",
  "strobe_launch": $launch,
  "line_delays_ps": \[[join $delays ", "]\],
  "offset_mv": \[\[[join $offsets ", "]\], \[[join $offsets ", "]\]\],
  "dac_span_low_mv": [dict get $dac span_low_mv],
  "dac_span_high_mv": [dict get $dac span_high_mv],
  "threshold_gain": [dict get $slicer thr_gain],
  "vdd": $vdd,
  "vddq": $vddq
\}}]
ngspice::spit [file join $work blocks.json] $blocks_json

# model: training from reset and the exhaustive reference
echo_figures [python model.cli train $work]
if {[lsearch $argv -blocks-only] >= 0} { exit 0 }

# the corner's whole transistor lane with the trained codes
set folder [file join $work lane]
file mkdir $folder
set start 1e-09
set count [expr {24 + 127 + 16}]
python model.cli controls $folder --codes [file join $work codes.json]
python model.cli sources $folder --count $count --start $start --vdd $vdd
set stop [expr {$start + ($count + 8) * 500e-12}]
ngspice::run [file join $root benches lane.sp] $folder [dict create tstop $stop]
echo_figures [python model.cli check $work --start $start]
