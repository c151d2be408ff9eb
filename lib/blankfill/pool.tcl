# ngspice job pool

package require sha256
package require json
package require json::write

namespace eval ::blankfill::pool {
    variable jobs 2
    variable slots ""
    variable build ""
    variable command {}
    variable ordered 0
    variable stats [dict create runs 0 cached 0 failed 0 max_running 0]

    # state of one call of run
    variable batch {}
    variable waiting {}
    variable running 0
    variable outcome
    variable done 0
    variable busy 0

    # Run a command in the first free slot of a run's pool, waiting for one when all
    # are taken. A slot is a lock file that flock holds while the command runs, so
    # every process of a run that shares the build folder shares the same slots. A
    # waiting process blocks on one slot and then tries them all again.
    variable slot_script {
        count=$1
        dir=$2
        shift 2
        while :; do
            slot=0
            while [ "$slot" -lt "$count" ]; do
                flock -n -E 75 "$dir/slot-$slot" "$@"
                status=$?
                if [ "$status" -ne 75 ]; then
                    exit "$status"
                fi
                slot=$((slot + 1))
            done
            flock "$dir/slot-$(($$ % count))" true
        done
    }

    # lines that make a run fail wherever they appear
    variable phrases {
        "timestep too small"
        "singular matrix"
        "no convergence"
        "gmin stepping failed"
        "source stepping failed"
        "simulation(s) aborted"
    }
}

proc ::blankfill::pool::configure {args} {
    variable jobs
    variable slots
    variable slot_script
    variable build
    variable command
    variable ordered
    variable stats

    if {[llength $args] % 2} {
        error "usage: pool::configure ?-jobs N? ?-build DIR?"
    }

    # take defaults
    set count 2
    if {[info exists ::env(BLANK_FILL_JOBS)] && $::env(BLANK_FILL_JOBS) ne ""} {
        set count $::env(BLANK_FILL_JOBS)
    }
    if {[info exists ::blankfill::root]} {
        set folder [file join $::blankfill::root build]
    } else {
        set folder [file join [pwd] build]
    }

    foreach {option value} $args {
        switch -- $option {
            -jobs {set count $value}
            -build {set folder $value}
            default {error "unknown option $option, expected -jobs or -build"}
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "job count must be a positive integer, got \"$count\""
    }

    # find ngspice and flock
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set flock [auto_execok flock]
    if {$flock eq ""} {
        error "flock is not on the PATH, so the run's ngspice jobs can't be counted across processes"
    }

    # Line-buffer ngspice's stdout so that its errors (stderr) stay in order
    # with the echo lines and can be tied to the point that caused them.
    # Without stdbuf the order is lost, and any error fails the whole deck.
    set stdbuf [auto_execok stdbuf]
    if {$stdbuf ne ""} {
        set command [list {*}$stdbuf -oL -eL {*}$ngspice -b]
        set ordered 1
    } else {
        set command [list {*}$ngspice -b]
        set ordered 0
    }

    # take every job through the slots of the build folder
    set jobs $count
    set build [file normalize $folder]
    set slots [file join $build pool]
    file mkdir [file join $build cache] [file join $build runs] $slots
    set command [list sh -c $slot_script blank-fill-slot $count $slots {*}$command]
    set stats [dict create runs 0 cached 0 failed 0 max_running 0]
    return
}

proc ::blankfill::pool::stats {} {
    variable stats
    return $stats
}

proc ::blankfill::pool::run_one {deck} {
    return [lindex [run [list $deck]] 0]
}

proc ::blankfill::pool::run {decks} {
    variable build
    variable batch
    variable waiting
    variable running
    variable outcome
    variable done
    variable busy
    variable stats

    if {$build eq ""} {
        configure
    }
    if {$busy} {
        error "pool::run called while another batch is running"
    }

    # check the decks and hash their text
    set batch {}
    foreach deck $decks {
        foreach key {name text measures} {
            if {![dict exists $deck $key]} {
                error "deck has no $key: [string range $deck 0 80]"
            }
        }
        set hash [sha2::sha256 -hex [encoding convertto utf-8 [dict get $deck text]]]
        lappend batch [dict replace $deck hash $hash]
    }

    # serve cache hits and hold back repeated decks
    array unset outcome
    set waiting {}
    set first [dict create]
    set repeats {}
    set index 0
    foreach deck $batch {
        set hash [dict get $deck hash]
        if {[lookup $hash [dict get $deck measures] values]} {
            set outcome($index) [cached_result $deck $values]
        } elseif {[dict exists $first $hash]} {
            lappend repeats $index [dict get $first $hash]
        } else {
            dict set first $hash $index
            lappend waiting $index
        }
        incr index
    }

    # run the rest, at most jobs at once
    if {[llength $waiting]} {
        set busy 1
        set running 0
        set done 0
        try {
            fill
            if {!$done} {
                vwait ::blankfill::pool::done
            }
        } finally {
            set busy 0
        }
    }

    # A repeated deck is answered from the cache or from the log of its
    # first copy, so a failure is reported again rather than run again.
    foreach {index source} $repeats {
        set deck [lindex $batch $index]
        set result $outcome($source)
        if {[lookup [dict get $deck hash] [dict get $deck measures] values]} {
            set outcome($index) [cached_result $deck $values]
        } else {
            if {[catch {read_file [dict get $result log]} output]} {
                set output ""
            }
            set outcome($index) [analyse $deck [dict get $result exit] $output]
            dict set outcome($index) log [dict get $result log]
            dict incr stats failed
        }
    }

    # collect in input order
    set results {}
    for {set index 0} {$index < [llength $batch]} {incr index} {
        lappend results [dict remove $outcome($index) exit]
    }
    return $results
}

proc ::blankfill::pool::fill {} {
    variable jobs
    variable waiting
    variable running
    variable done

    while {$running < $jobs && [llength $waiting]} {
        set waiting [lassign $waiting index]
        launch $index
    }
    if {$running == 0 && ![llength $waiting]} {
        set done 1
    }
}

proc ::blankfill::pool::launch {index} {
    variable batch
    variable command
    variable running
    variable outcome
    variable stats

    set deck [lindex $batch $index]
    set folder [run_folder $deck]
    set log [file join $folder ngspice.out]

    # An error here is reported as a failed run, because it would otherwise
    # surface in an event handler and leave the batch waiting.
    set logchan ""
    set saved [pwd]
    set environment {}
    try {
        # prepare the run folder
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder deck.sp] [dict get $deck text]
        write_file [file join $folder .spiceinit] \
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        set logchan [open $log w]

        # start ngspice in its folder with its own environment
        foreach {name value} [list SPICE_USERINIT_DIR $folder OMP_NUM_THREADS 1] {
            if {[info exists ::env($name)]} {
                lappend environment $name 1 $::env($name)
            } else {
                lappend environment $name 0 {}
            }
            set ::env($name) $value
        }
        cd $folder
        set pipe [open |[list {*}$command deck.sp 2>@1] r]
    } on error message {
        if {$logchan ne ""} {
            close $logchan
        }
        set outcome($index) [failure $deck "cannot start ngspice: $message" $log]
        return
    } finally {
        cd $saved
        foreach {name existed value} $environment {
            if {$existed} {
                set ::env($name) $value
            } else {
                unset ::env($name)
            }
        }
    }

    # follow its output
    incr running
    dict incr stats runs
    if {$running > [dict get $stats max_running]} {
        dict set stats max_running $running
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::blankfill::pool::collect $index $pipe $logchan]
}

proc ::blankfill::pool::collect {index pipe logchan} {
    variable batch
    variable running
    variable outcome
    variable stats

    set deck [lindex $batch $index]
    set log [file join [run_folder $deck] ngspice.out]
    try {
        puts -nonewline $logchan [read $pipe]
        if {![eof $pipe]} {
            return
        }

        # reap ngspice and keep its exit status
        fileevent $pipe readable {}
        fconfigure $pipe -blocking 1
        set status 0
        if {[catch {close $pipe} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {set status [lindex $code 2]}
                CHILDKILLED {set status "killed by [lindex $code 2]"}
                default {set status $message}
            }
        }
        close $logchan

        # judge the run and cache a good one
        set result [analyse $deck $status [read_file $log]]
        dict set result log $log
        if {[dict get $result status] eq "ok"} {
            store [dict get $deck hash] [dict get $result values]
        } else {
            dict incr stats failed
        }
        set outcome($index) $result
    } on error message {
        catch {close $pipe}
        catch {close $logchan}
        set outcome($index) [failure $deck "cannot collect the run: $message" $log]
    }

    incr running -1
    fill
}

proc ::blankfill::pool::failure {deck message log} {
    variable stats

    dict incr stats failed
    return [dict create name [dict get $deck name] status failed values {} \
        hash [dict get $deck hash] error "[dict get $deck name]: $message" \
        log $log missing [dict get $deck measures] exit -1]
}

proc ::blankfill::pool::error_line {line} {
    variable phrases

    set text [string tolower [string trim $line]]
    if {[string match error* $text] || [string match "fatal error*" $text]} {
        return 1
    }
    foreach phrase $phrases {
        if {[string first $phrase $text] >= 0} {
            return 1
        }
    }
    return 0
}

proc ::blankfill::pool::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    if {[catch {expr {double($text)}} value]} {
        return 0
    }
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

proc ::blankfill::pool::analyse {deck status output} {
    variable ordered

    set name [dict get $deck name]
    set measures [dict get $deck measures]
    set wanted [dict create]
    foreach measure $measures {
        dict set wanted $measure {}
    }

    # read the output line by line, noting the current point
    set point ""
    set errors {}
    foreach line [split [string map {\r\n \n \r \n} $output] \n] {
        if {[regexp {^point ([0-9]+)$} $line -> marker]} {
            if {$ordered} {
                set point $marker
            }
            continue
        }

        # The meas command prints the same name padded (or with no space
        # before "="), followed by targ and trig, so only the exact echo
        # form "NAME = VALUE" is taken.
        if {[regexp {^(\S+) = (\S.*)?$} $line -> label text]
                && [dict exists $wanted $label]} {
            dict lappend wanted $label [string trim $text]
            continue
        }

        if {[error_line $line]} {
            lappend errors $point [string trim $line]
        }
    }

    # find the points that printed an error
    set whole [expr {$status ne "0"}]
    set broken [dict create]
    foreach {where line} $errors {
        if {$where eq ""} {
            set whole 1
        } elseif {![dict exists $broken $where]} {
            dict set broken $where $line
        }
    }

    # take each requested value, or the reason it is missing
    set values [dict create]
    set missing {}
    set problems {}
    foreach measure $measures {
        set texts [lsearch -all -inline -not -exact [dict get $wanted $measure] {}]
        set good ""
        foreach text $texts {
            if {[number $text]} {
                set good $text
                break
            }
        }
        if {[regexp {_([0-9]+)$} $measure -> index] && [dict exists $broken $index]} {
            lappend missing $measure
        } elseif {$whole} {
            lappend missing $measure
        } elseif {[llength $texts] == 0} {
            lappend missing $measure
            lappend problems "missing measurement $measure"
        } elseif {$good eq ""} {
            lappend missing $measure
            lappend problems "garbled value for $measure: [lindex $texts 0]"
        } else {
            dict set values $measure [expr {double($good)}]
        }
    }

    # name the first problem
    set message ""
    if {[llength $errors]} {
        lassign $errors where line
        if {$where eq ""} {
            set message "$name: $line"
        } else {
            set message "$name point $where: $line"
        }
    } elseif {$status ne "0"} {
        set message "$name: ngspice exited with status $status"
    } elseif {[llength $problems]} {
        set message "$name: [lindex $problems 0]"
    }

    if {$message eq ""} {
        set state ok
    } else {
        set state failed
    }
    return [dict create name $name status $state values $values \
        hash [dict get $deck hash] error $message log "" missing $missing \
        exit $status]
}

proc ::blankfill::pool::cached_result {deck values} {
    variable stats

    dict incr stats cached
    set log [file join [run_folder $deck] ngspice.out]
    if {![file exists $log]} {
        set log ""
    }
    return [dict create name [dict get $deck name] status cached values $values \
        hash [dict get $deck hash] error "" log $log missing {} exit 0]
}

proc ::blankfill::pool::lookup {hash measures valuesVar} {
    variable build
    upvar 1 $valuesVar values

    # An entry that cannot be read or lacks a requested value is ignored,
    # and the deck is run again.
    set path [file join $build cache $hash.json]
    if {![file isfile $path]} {
        return 0
    }
    if {[catch {json::json2dict [read_file $path]} entry]} {
        return 0
    }
    set values [dict create]
    foreach measure $measures {
        if {[catch {dict get $entry $measure} text] || ![number $text]} {
            return 0
        }
        dict set values $measure [expr {double($text)}]
    }
    return 1
}

proc ::blankfill::pool::store {hash values} {
    variable build

    set pairs {}
    dict for {measure value} $values {
        lappend pairs $measure $value
    }

    # write beside the entry, then rename over it
    set path [file join $build cache $hash.json]
    set temporary $path.[pid].tmp
    write_file $temporary [json::write object {*}$pairs]\n
    file rename -force $temporary $path
}

proc ::blankfill::pool::run_folder {deck} {
    variable build

    set label [string trim [regsub -all {[^A-Za-z0-9_.-]+} [dict get $deck name] _] _]
    return [file join $build runs [string range [dict get $deck hash] 0 11]-$label]
}

proc ::blankfill::pool::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::blankfill::pool::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}
