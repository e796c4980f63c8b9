source [file join [file dirname [info script]] cpu.tcl]

namespace eval ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # corner libraries used when no sign-off header is given
    variable corners {
        tt {mos tt res typ cap typ hbt typ dio tt temp 25 vdd 1.2 vddq 1.2}
        ss {mos ss res wcs cap wcs hbt wcs dio ss temp 125 vdd 1.14 vddq 1.14}
        ff {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 1.26 vddq 1.26}
        ss_cold_low {mos ss res wcs cap wcs hbt wcs dio ss temp -40 vdd 1.14 vddq 1.14}
        ss_cold_high {mos ss res wcs cap wcs hbt wcs dio ss temp -40 vdd 1.26 vddq 1.26}
        ff_hot_low {mos ff res bcs cap bcs hbt bcs dio ff temp 125 vdd 1.14 vddq 1.14}
        ff_wcs {mos ff res wcs cap wcs hbt wcs dio ff temp -40 vdd 1.26 vddq 1.26}
        ss_bcs {mos ss res bcs cap bcs hbt bcs dio ss temp 125 vdd 1.14 vddq 1.14}
    }
}

proc ngspice::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ngspice::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ngspice::corner_header {corner} {
    variable corners
    variable pdk_root
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    set c [dict get $corners $corner]
    set models $pdk_root/ihp-sg13g2/libs.tech/ngspice/models
    set text "* $corner\n"
    append text ".lib $models/cornerMOSlv.lib mos_[dict get $c mos]\n"
    append text ".lib $models/cornerMOShv.lib mos_[dict get $c mos]\n"
    append text ".lib $models/cornerRES.lib res_[dict get $c res]\n"
    append text ".lib $models/cornerCAP.lib cap_[dict get $c cap]\n"
    append text ".lib $models/cornerHBT.lib hbt_[dict get $c hbt]\n"
    append text ".lib $models/cornerDIO.lib dio_[dict get $c dio]\n"
    append text ".include $models/sg13g2_bondpad.lib\n"
    append text ".option seed=1\n"
    append text ".temp [dict get $c temp]\n"
    append text ".param vdd=[dict get $c vdd]\n"
    append text ".param vddq=[dict get $c vddq]\n"
    return $text
}

proc ngspice::corner {} {
    if {[info exists ::env(SIGNOFF_CORNER)]} { return $::env(SIGNOFF_CORNER) }
    if {[info exists ::env(HYDAS_CORNER)]} { return $::env(HYDAS_CORNER) }
    return tt
}

# the sign-off header where signoff runs the bench, else the corner's own
proc ngspice::header {} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return [slurp $::env(SIGNOFF_HEADER)]
    }
    return [corner_header [corner]]
}

proc ngspice::cells {} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return [slurp $::env(SIGNOFF_NETLIST)]
    }
    set paths [lsort [glob -nocomplain $root/build/cells/*.spice]]
    if {![llength $paths]} {
        error "no cell netlists in build/cells: run 'make netlists'"
    }
    set text ""
    foreach path $paths { append text [slurp $path] "\n" }
    return $text
}

proc ngspice::param {name} {
    if {[info exists ::env(SIGNOFF_[string toupper $name])]} {
        return $::env(SIGNOFF_[string toupper $name])
    }
    variable corners
    return [dict get [dict get $corners [corner]] $name]
}

# Writes folder/run.sp from the deck with header, parameters and cells.
proc ngspice::prepare {deck folder {params {}}} {
    variable root
    variable pdk_root
    file mkdir $folder
    set lines [split [slurp $deck] "\n"]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] "\n"]

    set text "$title\n[header]\n"
    dict for {name value} $params { append text ".param $name=$value\n" }
    append text [cells] "\n" $body "\n"
    spit $folder/run.sp $text

    set init [slurp $pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    # one teraohm from every node to ground: at ss and -40 C the off switches of
    # the DAC's tree leave nodes so isolated that gmin and source stepping fail,
    # and 1 pA at 1 V moves no figure
    spit $folder/.spiceinit "$init\nset num_threads=1\noption rshunt=1e12\n"
    foreach link {lane benches} {
        if {![file exists $folder/$link]} { file link -symbolic $folder/$link $root/$link }
    }
    spit $folder/deck.name $deck
}

# Runs prepared folders, at most workers at once, each ngspice on one thread.
# Each run is a child that this process waits for, so its CPU time counts in
# cpu_seconds, and run.cpu keeps that run's own share.
proc ngspice::execute {folders {workers 1}} {
    variable pdk_root
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $pdk_root
    foreach folder $folders {
        file delete $folder/run.status $folder/run.status.part $folder/run.cpu
    }
    set waiting $folders
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        dict for {folder channel} $running {
            read $channel
            if {![eof $channel]} { continue }
            set before [::cpu_seconds]
            fconfigure $channel -blocking 1
            catch {close $channel}
            spit $folder/run.cpu [format "%.2f\n" [expr {[::cpu_seconds] - $before}]]
            dict unset running $folder
        }
        while {[llength $waiting] && [dict size $running] < $workers} {
            set waiting [lassign $waiting folder]
            set script {cd "$1" && { ngspice -b run.sp > run.log 2>&1; echo $? > run.status.part; mv run.status.part run.status; }}
            set channel [open |[list sh -c $script sh $folder 2>@ stderr] r]
            fconfigure $channel -blocking 0
            dict set running $folder $channel
        }
        if {[llength $waiting] || [dict size $running]} { after 500 }
    }
    foreach folder $folders {
        if {![file exists $folder/run.status] || [string trim [slurp $folder/run.status]] ne "0"} {
            error "ngspice failed on [slurp $folder/deck.name] in $folder"
        }
    }
}

# Checks a finished run's log and returns its "name = value" lines as a dict.
proc ngspice::figures {folder} {
    set deck [slurp $folder/deck.name]
    set log [slurp $folder/run.log]
    # a failed operating point falls back to a transient one from the sources' values at time zero
    foreach pattern {{^\s*Error\M} {could not find a valid modelname} {simulation\(s\) aborted} {measure .* failed} {Unknown model} {[Tt]imestep too small} {source stepping failed}} {
        if {[regexp -line -- $pattern $log match]} {
            error "ngspice reported '$match' on $deck in $folder"
        }
    }
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ngspice::run {deck folder {params {}}} {
    prepare $deck $folder $params
    execute [list $folder]
    return [figures $folder]
}

# fails when a figure the caller relies on was not printed
proc ngspice::require {figures names context} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$context printed no figure '$name'"
        }
    }
}
