# tclsh benches/lane.tcl ?-blocks-only? ?-tables-only? ?-workers N?
source [file join [file dirname [info script]] lib script.tcl]
source [file join [file dirname [info script]] lib line.tcl]

set corner [ngspice::corner]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build lane $corner]
}
file mkdir $work
set vdd [ngspice::param vdd]
set vddq [ngspice::param vddq]

# block benches that the model and the lane's rows read, each printing its
# own figures under the block's prefix; the other blocks' benches run under
# make blocks
set block_benches {
    ctle {benches/ctle.sp}
    strobe_dly {benches/strobe_dly.sp}
    slicer {benches/slicer.sp}
    slicer_aperture {benches/slicer_aperture.sp}
    slicer_table {benches/slicer_table.sp}
    dac_settle {benches/dac_settle.sp}
}
set tables_only [expr {[lsearch $argv -tables-only] >= 0}]
set blocks_only [expr {$tables_only || [lsearch $argv -blocks-only] >= 0}]
set started [clock seconds]
proc lap {name} {
    global started
    say time_${name}_s [expr {[clock seconds] - $started}]
    say cpu_${name}_s [format %.1f [cpu_seconds]]
}
# four workers: the lane's blocks come before its long transient, and a
# fault's model run has the machine nearly to itself
set workers 4
set option [lsearch $argv -workers]
if {$option >= 0} { set workers [lindex $argv [expr {$option + 1}]] }
set folders {}
# the model's table of the delay line is built from a few codes at full rate,
# and the strobe_dly bench runs all 64 codes and the HS part
dict for {block deck} $block_benches {
    set params {}
    if {$block eq "strobe_dly"} { set params [dict create halfrate 0 bits 1] }
    ngspice::prepare [file join $root $deck] [file join $work blocks $block] $params
    lappend folders [file join $work blocks $block]
}

# data path step responses, one run per boost code: the victim's rise, each
# neighbour's rise and the victim's fall
set launches {1e-09 7e-09 13e-09 19e-09}
set step_files {}
for {set boost 0} {$boost < 8} {incr boost} {
    set folder [file join $work step $boost]
    file mkdir $folder
    python model.cli controls $folder --boost $boost
    set params [dict create tvictim [lindex $launches 0] tleft [lindex $launches 1] \
        tright [lindex $launches 2] tfall [lindex $launches 3] tstop 25e-9]
    ngspice::prepare [file join $root benches step.sp] $folder $params
    lappend folders $folder
    lappend step_files [file join step $boost step.txt]
}

# clock path at a mid-range DLY code, near the trained codes, since the line
# delays of the strobe_dly bench are taken relative to it
set strobe_code 32
set folder [file join $work strobe]
file mkdir $folder
python model.cli controls $folder --delay $strobe_code
set launch 3e-09
ngspice::prepare [file join $root benches strobe_path.sp] $folder [dict create tlaunch $launch tstop 13e-9]
lappend folders $folder

ngspice::execute $folders $workers
set blocks [dict create]
dict for {block deck} $block_benches {
    set figures [ngspice::figures [file join $work blocks $block]]
    dict set blocks $block $figures
    dict for {name value} $figures { say ${block}_$name $value }
}

lap blocks

# block results for the model
set slicer [dict get $blocks slicer]
set delay [dict get $blocks strobe_dly]
set aperture [dict get $blocks slicer_aperture]
set table [dict get $blocks slicer_table]
ngspice::require $slicer {offset_mv_0 offset_mv_1 offset_mv_2} "slicer bench"
ngspice::require $aperture aperture_ps "slicer_aperture bench"

# code-to-threshold table, at the codes that the lower slicer's figures name
set threshold_codes [lsort -integer [lmap name [dict keys $table] {
    if {![regexp {^thr_mv_0_(\d+)$} $name -> code]} continue
    set code
}]]
if {[llength $threshold_codes] < 2} {
    error "slicer_table bench printed [llength $threshold_codes] codes of the lower slicer"
}
set rows {}
set centres {}
for {set level 0} {$level < 3} {incr level} {
    set names [lmap code $threshold_codes { string cat thr_mv_${level}_ $code }]
    ngspice::require $table [list {*}$names thr_centre_mv_$level] "slicer_table bench"
    lappend rows "\[[join [lmap name $names { dict get $table $name }] ", "]\]"
    lappend centres [dict get $table thr_centre_mv_$level]
}
set ctle [dict get $blocks ctle]
ngspice::require $ctle dc_gain "ctle bench"
set measured [dict create]
foreach code $line_codes {
    ngspice::require $delay delay_code_${code}_ps "strobe_dly bench"
    dict set measured $code [dict get $delay delay_code_${code}_ps]
}
set delays [line_delays $measured]
set offsets [list [dict get $slicer offset_mv_0] [dict get $slicer offset_mv_1] [dict get $slicer offset_mv_2]]
set blocks_json [subst {\{
  "launches": \[[join $launches ", "]\],
  "step_files": \["[join $step_files {", "}]"\],
  "strobe_file": "strobe/strobe.txt",
  "strobe_launch": $launch,
  "strobe_code": $strobe_code,
  "line_delays_ps": \[[join $delays ", "]\],
  "offset_mv": \[\[[join $offsets ", "]\], \[[join $offsets ", "]\]\],
  "threshold_codes": \[[join $threshold_codes ", "]\],
  "threshold_table_mv": \[[join $rows ", "]\],
  "threshold_centre_mv": \[[join $centres ", "]\],
  "aperture_ps": [dict get $aperture aperture_ps],
  "ctle_dc_gain": [dict get $ctle dc_gain],
  "vdd": $vdd,
  "vddq": $vddq
\}}]
ngspice::spit [file join $work blocks.json] $blocks_json

# model: training from reset and the exhaustive reference
set settle [dict get $blocks dac_settle]
ngspice::require $settle settle_ns "dac_settle bench"
if {$tables_only} { print_cpu; exit 0 }
echo_figures [python model.cli train $work --dac-settle-ns [dict get $settle settle_ns]]
lap model

# the RTL trained on the same tables; the lane takes its codes
logic_on_case [file join $work logic cases] model
echo_figures [python model.cli rtl $work]
lap rtl
if {$blocks_only} { print_cpu; exit 0 }

# the corner's whole transistor lane with the trained codes, in two segments
# run side by side; each carries the 24 symbols before its own as preamble
set preamble 24
set flush 16
set start 1e-09
set folders {}
foreach {first compared} {0 64 64 63} {
    set folder [file join $work lane segment$first]
    file mkdir $folder
    set count [expr {$preamble + $compared + $flush}]
    set offset [expr {($first - $preamble + 127) % 127}]
    python model.cli controls $folder --codes [file join $work codes.json]
    python model.cli sources $folder --count $count --start $start --vdd $vdd --offset $offset
    ngspice::spit [file join $folder segment.json] \
        "\{\"start\": $start, \"preamble\": $preamble, \"first\": $first, \"compared\": $compared, \"offset\": $offset\}\n"
    set stop [expr {$start + ($count + 4) * 500e-12}]
    ngspice::prepare [file join $root benches lane.sp] $folder [dict create tstop $stop]
    lappend folders $folder
}
ngspice::execute $folders $workers
foreach folder $folders { ngspice::figures $folder }
lap lane
echo_figures [python model.cli check $work]
print_cpu
