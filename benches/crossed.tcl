# tclsh benches/crossed.tcl ?-blocks "pod_driver pad_rx ..."? ?-corners "ss_cold_low ..."? ?-workers 2? ?-dir build/crossed?
# make blocks runs it at the locked corners
source [file join [file dirname [info script]] lib ngspice.tcl]

# shortest bench of each block and the figures it must print
set benches {
    pod_driver {benches/pod_driver.sp {level0_v level3_v step_min_mv step_max_mv swing_mv fall_ps rise_ps}}
    pad_rx {benches/pad_rx.sp {term_ohm pad_cap_ff term_ac_ohm}}
    rx_bias {benches/rx_bias.sp {vref_v vref_error_mv ibias_ctle_ua ibias_stb_ua power_mw wake_current_ns wake_vref_ns}}
    ctle {benches/ctle.sp {dc_gain out_cm_v sat_margin_mv peaking_db_0 peaking_db_7 nonmonotonic_codes}}
    strobe_rx {benches/strobe_rx.sp {delay_ps duty_error_ps period_ps rise_ps power_mw ckp_idle_v ckn_idle_v}}
    strobe_dly {benches/strobe_dly.sp {delay0_ps range_ps step_max_ps step_min_ps nonmonotonic_steps duty_error_ps range_hs_ps duty_error_hs_ps}}
    clk_buf {benches/clk_buf.sp {delay_ps skew_ps divider_offset_ps rise_ps fall_ps idle_max_v}}
    clk_div {benches/clk_div.sp {divide_errors reset_errors ck500_delay_ps ck250_delay_ps ck500_duty_pct ck250_duty_pct}}
    slicer_bank {benches/slicer.sp {thr_gain thr_gain_neg resolution_mv decision_ps output_glitches kickback_mv}}
    dac {benches/dac.sp {span_low_mv span_high_mv max_step_mv nonmonotonic_steps vmid_v}}
    demux {benches/demux.sp {errors_bank0 errors_bank1 setup_margin_ps_bank0 hold_margin_ps_bank0 setup_margin_ps_bank1 hold_margin_ps_bank1 divider_sequence_errors q_stable_before_ps q_stable_after_ps}}
    channel {benches/channel_s21.sp {s21_dc_db s21_1ghz_db s21_line_1ghz_db}}
}
set blocks [dict keys $benches]
set corners {ss_cold_low ss_cold_high ff_hot_low ff_wcs ss_bcs}
set workers 2
set work [file join $ngspice::root build crossed]

# options
foreach {option value} $argv {
    switch -- $option {
        -blocks { set blocks $value }
        -corners { set corners $value }
        -workers { set workers $value }
        -dir { set work [file normalize $value] }
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}
foreach block $blocks {
    if {![dict exists $benches $block]} {
        puts stderr "unknown block '$block', known: [dict keys $benches]"
        exit 2
    }
}
foreach corner $corners {
    if {![dict exists $ngspice::corners $corner]} {
        puts stderr "unknown corner '$corner'"
        exit 2
    }
}
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "-workers takes a count of at least 1"
    exit 2
}

# a sign-off header or netlist would replace every crossing by the locked corner
foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }

# reason a finished run failed, or "" when it printed every figure
proc judge {folder required figures_name} {
    upvar $figures_name figures
    set figures [dict create]
    if {![file exists $folder/run.status]} {
        return "ngspice did not run"
    }
    set status [string trim [ngspice::slurp $folder/run.status]]
    if {$status ne "0"} {
        set lines [split [string trim [ngspice::slurp $folder/run.log]] "\n"]
        set last [string trim [lindex [lsearch -all -inline -regexp $lines {^\s*Error}] end]]
        if {$last eq ""} { set last [string trim [lindex $lines end]] }
        return "ngspice exited with $status: $last"
    }
    if {[catch {ngspice::figures $folder} figures]} {
        set reason $figures
        set figures [dict create]
        return $reason
    }

    # ngspice's transient-op fallback after failed gmin and source stepping starts from the sources'
    # time-zero values, so an altered dc level can be lost and the point belongs to other inputs
    if {[regexp -line {source stepping failed} [ngspice::slurp $folder/run.log]]} {
        return "operating point did not converge (gmin and source stepping failed)"
    }

    # empty or garbled figures
    foreach line [split [ngspice::slurp $folder/run.log] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]
            && ![regexp {^[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?$} $value]} {
            return "figure $name is not a number ('[string trim $line]')"
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            return "printed no figure $name"
        }
    }
    return ""
}

proc write_results {path lines} {
    ngspice::spit $path.part "[join $lines \n]\n"
    file rename -force $path.part $path
}

# decks first, so that every run sees the cell netlists of one moment
set runs {}
foreach block $blocks {
    lassign [dict get $benches $block] deck required
    foreach corner $corners {
        set folder [file join $work $corner $block]
        file delete -force $folder
        set ::env(HYDAS_CORNER) $corner
        set params [expr {$block eq "strobe_dly" ? {halfrate 1 bits 0} : {}}]
        ngspice::prepare [file join $ngspice::root $deck] $folder $params
        lappend runs [list $corner $block $folder $required]
    }
}

set path [file join $work results.txt]

# runs in batches of workers
set results {}
set failures 0
set start [clock seconds]
for {set first 0} {$first < [llength $runs]} {incr first $workers} {
    set batch [lrange $runs $first [expr {$first + $workers - 1}]]
    set folders [lmap run $batch { lindex $run 2 }]
    catch {ngspice::execute $folders $workers}

    foreach run $batch {
        lassign $run corner block folder required
        set reason [regsub -all {\s+} [judge $folder $required figures] " "]
        dict for {name value} $figures {
            lappend results "$corner $block $name = $value"
        }
        if {$reason eq ""} {
            lappend results "$corner $block status = ok"
        } else {
            lappend results "$corner $block status = failed" "$corner $block reason = $reason"
            incr failures
        }
        puts "[format %4d [expr {[clock seconds] - $start}]] s  $corner $block [expr {$reason eq "" ? "ok" : "failed: $reason"}]"
        flush stdout
    }
    write_results $path $results
}

puts "[llength $runs] runs, $failures failed, results in $path"
exit [expr {$failures > 0}]
