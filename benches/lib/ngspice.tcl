namespace eval ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    # finished runs, kept by the key of their input
    variable runs [file join $root build runs]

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

# Lines of a prepared run: run.sp and the project files that it includes,
# without comment lines and with continuations joined. Kit files are taken as
# fixed.
proc ngspice::input_lines {folder {path run.sp} {seen {}}} {
    set lines {}
    foreach line [split [slurp [file join $folder $path]] "\n"] {
        if {[string match {\**} $line] || [string trim $line] eq ""} { continue }
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> included]
                && [file pathtype $included] eq "relative" && $included ni $seen} {
            if {![file exists [file join $folder $included]]} {
                error "$folder/$path includes $included, which does not exist"
            }
            lappend seen $included
            lappend lines {*}[input_lines $folder $included $seen]
        }
    }
    return $lines
}

# subcircuit that an instance line calls: its last word that is no parameter
proc ngspice::called {line} {
    if {![string match -nocase x* [string trimleft $line]]} { return "" }
    foreach word [lreverse [regexp -all -inline {\S+} $line]] {
        if {![string match *=* $word]} { return [string tolower $word] }
    }
    return ""
}

# The key of a prepared run: a digest of its lines outside the subcircuits, of
# the subcircuits that they reach, and of its .spiceinit. The cell netlist
# holds every cell, so a change to one cell leaves the runs of the others
# keyed as before.
proc ngspice::key {folder} {
    set top {}
    set definitions [dict create]
    set name ""
    foreach line [input_lines $folder] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            dict set definitions $name [list $line]
        } elseif {$name ne ""} {
            dict lappend definitions $name $line
            if {[regexp -nocase {^\s*\.ends} $line]} { set name "" }
        } else {
            lappend top $line
        }
    }
    set reached {}
    set queue [lmap line $top {called $line}]
    while {[llength $queue]} {
        set queue [lassign $queue next]
        if {$next eq "" || $next in $reached || ![dict exists $definitions $next]} { continue }
        lappend reached $next
        foreach line [dict get $definitions $next] { lappend queue [called $line] }
    }
    set text [join $top "\n"]
    dict for {name lines} $definitions {
        if {$name in $reached} { append text "\n" [join $lines "\n"] }
    }
    append text "\n" [slurp [file join $folder .spiceinit]]
    return [lindex [exec md5sum << $text] 0]
}

# A finished run's results are kept under build/runs by the key of its input,
# so that benches of the same condition running side by side (lane, model and
# retrain) simulate each block once. The first to claim a key runs it, the
# others copy its results; a claim whose process has gone is taken over.
proc ngspice::claim {key} {
    variable runs
    file mkdir $runs
    set lock [file join $runs $key.lock]
    if {[file exists $lock]} {
        set owner [string trim [slurp $lock]]
        if {$owner ne "" && [file exists /proc/$owner]} { return 0 }
        if {[catch {file rename $lock $lock.[pid]}]} { return 0 }
        file delete $lock.[pid]
    }
    if {[catch {open $lock {WRONLY CREAT EXCL}} channel]} { return 0 }
    puts $channel [pid]
    close $channel
    return 1
}

proc ngspice::release {key} {
    variable runs
    file delete [file join $runs $key.lock]
}

proc ngspice::stored {key} {
    variable runs
    return [file isdirectory [file join $runs $key]]
}

# keeps every file that the run wrote, run.log and run.status among them
proc ngspice::store {folder key inputs} {
    variable runs
    set target [file join $runs $key]
    set partial $target.[pid]
    file delete -force $partial
    file mkdir $partial
    foreach path [glob -nocomplain -directory $folder -types f *] {
        if {[file tail $path] ni $inputs} { file copy $path $partial }
    }
    if {[catch {file rename $partial $target}]} { file delete -force $partial }
}

proc ngspice::restore {folder key} {
    variable runs
    foreach path [glob -nocomplain -directory [file join $runs $key] -types f *] {
        file copy -force $path $folder
    }
}

# Runs prepared folders, at most workers at once, each ngspice on one thread.
proc ngspice::execute {folders {workers 1}} {
    variable pdk_root
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $pdk_root
    set waiting [dict create]
    foreach folder $folders {
        file delete $folder/run.status $folder/run.status.part
        dict set waiting $folder [key $folder]
    }
    set running [dict create]
    while {[dict size $waiting] || [dict size $running]} {
        dict for {folder entry} $running {
            lassign $entry key inputs
            if {![file exists $folder/run.status]} { continue }
            if {[string trim [slurp $folder/run.status]] eq "0"} { store $folder $key $inputs }
            release $key
            dict unset running $folder
        }
        dict for {folder key} $waiting {
            if {[stored $key]} {
                restore $folder $key
                dict unset waiting $folder
            } elseif {[dict size $running] < $workers && [claim $key]} {
                set inputs [lmap path [glob -nocomplain -directory $folder -types f *] {file tail $path}]
                exec sh -c {cd "$1" && { ngspice -b run.sp > run.log 2>&1; echo $? > run.status.part; mv run.status.part run.status; }} sh $folder &
                dict set running $folder [list $key $inputs]
                dict unset waiting $folder
            }
        }
        if {[dict size $waiting] || [dict size $running]} { after 1000 }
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
