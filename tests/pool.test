# job pool tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use pool

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) bf-pool-[pid]]
} else {
    set scratch [file join /tmp bf-pool-[pid]]
}

# start from an empty build folder
proc fresh {args} {
    file delete -force $::scratch
    ::blankfill::pool::configure -build $::scratch {*}$args
}

# load a deck from tests/cases
proc case {name measures} {
    set channel [open [file join $::root tests cases pool_$name.sp] r]
    set text [read $channel]
    close $channel
    return [dict create name $name text $text measures $measures]
}

# make an RC deck whose run time grows with its stop time
proc rc_deck {name stop} {
    set text "* rc $name\n"
    append text "v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)\n"
    append text "r1 in out 1k\nc1 out 0 1p\n"
    append text ".control\necho \"point 0\"\ntran 1p $stop\n"
    append text "meas tran m_0 when v(out)=0.5 rise=1\necho \"m_0 = \$&m_0\"\n"
    append text "quit\n.endc\n.end\n"
    return [dict create name $name text $text measures {m_0}]
}

proc cache_files {} {
    return [lsort [glob -nocomplain -tails -directory [file join $::scratch cache] *]]
}

# count ngspice processes under this one, from outside the pool
# Each job runs as sh, then flock, then ngspice, so the whole tree below this process is walked.
proc watch {} {
    set count 0
    catch {
        set children [dict create]
        set names [dict create]
        foreach line [split [exec ps -e -o pid=,ppid=,comm=] \n] {
            lassign $line child parent name
            dict lappend children $parent $child
            dict set names $child $name
        }
        set queue [list [pid]]
        while {[llength $queue]} {
            set queue [lassign $queue parent]
            if {[dict exists $children $parent]} {
                foreach child [dict get $children $parent] {
                    if {[dict get $names $child] eq "ngspice"} {
                        incr count
                    }
                    lappend queue $child
                }
            }
        }
    }
    if {$count > $::peak} {
        set ::peak $count
    }
    set ::watcher [after 40 watch]
}

proc run_watched {decks} {
    set ::peak 0
    watch
    try {
        return [::blankfill::pool::run $decks]
    } finally {
        after cancel $::watcher
    }
}

test pool-cache-1 {the same deck twice is one ngspice run} -body {
    puts "checks: a repeated deck is served from the cache, in two calls and in one"
    fresh
    set deck [case rc {m_0}]
    set first [::blankfill::pool::run_one $deck]
    set second [::blankfill::pool::run_one $deck]
    set stats [::blankfill::pool::stats]
    puts "  first [dict get $first status] [dict get $first values], second [dict get $second status], $stats"

    set both [::blankfill::pool::run [list [dict replace $deck name again] $deck]]
    fresh
    set pair [::blankfill::pool::run [list $deck $deck]]
    set paired [::blankfill::pool::stats]
    puts "  one call with the deck twice: [lmap result $pair {dict get $result status}], $paired"

    list [dict get $first status] [dict get $second status] \
        [dict get $stats runs] [dict get $stats cached] \
        [expr {[dict get $first values] eq [dict get $second values]}] \
        [lmap result $both {dict get $result status}] \
        [lmap result $pair {dict get $result status}] [dict get $paired runs]
} -result {ok cached 1 1 1 {cached cached} {ok cached} 1}

test pool-cache-2 {a cache entry holds the parsed values and nothing is left half written} -body {
    puts "checks: build/cache/HASH.json is the value dict, with no temporary file beside it"
    fresh
    set result [::blankfill::pool::run_one [case rc {m_0}]]
    set files [cache_files]
    set channel [open [file join $::scratch cache [dict get $result hash].json] r]
    set entry [json::json2dict [read $channel]]
    close $channel
    puts "  cache folder: $files, entry: $entry"
    list $files [expr {[dict get $entry m_0] == [dict get $result values m_0]}] \
        [expr {[dict get $result values m_0] > 1.6e-9 && [dict get $result values m_0] < 1.8e-9}]
} -result [list [list [sha2::sha256 -hex [dict get [case rc {m_0}] text]].json] 1 1]

test pool-cache-3 {a garbled or incomplete cache entry is run again} -body {
    puts "checks: an entry that is not JSON, or lacks a requested value, is not trusted"
    fresh
    set deck [case rc {m_0}]
    set result [::blankfill::pool::run_one $deck]
    set path [file join $::scratch cache [dict get $result hash].json]
    set channel [open $path w]
    puts -nonewline $channel "\{\"m_0\" : 1.69"
    close $channel
    set garbled [::blankfill::pool::run_one $deck]
    set other [::blankfill::pool::run_one [dict replace $deck measures {m_0 m_9}]]
    puts "  after truncation: [dict get $garbled status], with an extra measure: [dict get $other status] ([dict get $other error])"
    list [dict get $garbled status] [dict get $other status] [dict get [::blankfill::pool::stats] runs]
} -result {ok failed 3}

test pool-fail-1 {a transient that cannot converge fails and is not cached} -body {
    puts "checks: pool_latch.sp (no solution after the clock edge) fails with its timestep error"
    fresh
    set deck [case latch {m_0}]
    set first [::blankfill::pool::run_one $deck]
    set second [::blankfill::pool::run_one $deck]
    puts "  [dict get $first error]"
    list [dict get $first status] \
        [string match "latch point 0: doAnalyses: TRAN:  Timestep too small*" [dict get $first error]] \
        [dict get $first values] [dict get $first missing] [cache_files] \
        [dict get $second status] [dict get [::blankfill::pool::stats] runs] \
        [dict get [::blankfill::pool::stats] failed]
} -result {failed 1 {} m_0 {} failed 2 2}

test pool-fail-2 {a singular circuit fails on its first warning} -body {
    puts "checks: pool_loop.sp (two sources in parallel) fails with singular matrix, not cached"
    fresh
    set result [::blankfill::pool::run_one [case loop {m_0}]]
    puts "  [dict get $result error]"
    list [dict get $result status] [dict get $result error] [cache_files]
} -result {failed {loop point 0: Warning: singular matrix:  check node v1#branch} {}}

test pool-fail-3 {a deck that makes ngspice exit with an error fails} -body {
    puts "checks: pool_exit.sp (unknown model) exits non-zero and names the netlist error"
    fresh
    set result [::blankfill::pool::run_one [case exit {m_0}]]
    puts "  [dict get $result error]"
    list [dict get $result status] [dict get $result error] [cache_files]
} -result {failed {exit: Error on line 3 or its substitute:} {}}

test pool-fail-4 {a missing measurement fails} -body {
    puts "checks: m_1 printed only by meas, never echoed, counts as missing"
    fresh
    set result [::blankfill::pool::run_one [case missing {m_0 m_1}]]
    puts "  [dict get $result error]"
    list [dict get $result status] [dict get $result error] [dict get $result missing] \
        [dict keys [dict get $result values]] [cache_files]
} -result {failed {missing: missing measurement m_1} m_1 m_0 {}}

test pool-fail-5 {a garbled value fails} -body {
    puts "checks: echoed values abc and nan are refused, never replaced by a default"
    fresh
    set result [::blankfill::pool::run_one [case garbled {m_0 m_1}]]
    puts "  [dict get $result error]"
    list [dict get $result status] [dict get $result error] [dict get $result missing] \
        [dict get $result values] [cache_files]
} -result {failed {garbled: garbled value for m_0: abc} {m_0 m_1} {} {}}

test pool-fail-6 {an error in one point keeps the other points' values} -body {
    puts "checks: in pool_points.sp only point 1 misses its threshold, and the error names it"
    fresh
    set result [::blankfill::pool::run_one [case points {m_0 m_1 m_2}]]
    puts "  [dict get $result error], kept [dict keys [dict get $result values]]"
    list [dict get $result status] [dict get $result error] [dict get $result missing] \
        [dict keys [dict get $result values]] [cache_files]
} -result {failed {points point 1: Error: measure  m_1  when(WHEN) : out of interval} m_1 {m_0 m_2} {}}

test pool-fail-8 {without ordered output any error fails the whole deck} -body {
    puts "checks: with stdout block-buffered (no stdbuf) pool_points.sp keeps no values"
    fresh
    set ::blankfill::pool::ordered 0
    set result [::blankfill::pool::run_one [case points {m_0 m_1 m_2}]]
    puts "  [dict get $result error]"
    list [dict get $result status] [dict get $result values] [dict get $result missing] \
        [string match "points: *" [dict get $result error]]
} -cleanup {
    fresh
} -result {failed {} {m_0 m_1 m_2} 1}

test pool-fail-9 {runs that cannot start fail without hanging the batch} -body {
    puts "checks: a run folder that cannot be made gives failed results at once"
    fresh
    file delete -force [file join $::scratch runs]
    close [open [file join $::scratch runs] w]
    set results [::blankfill::pool::run [list [case rc {m_0}] [case missing {m_0 m_1}] [case loop {m_0}]]]
    puts "  [dict get [lindex $results 0] error]"
    list [lmap result $results {dict get $result status}] \
        [string match "rc: cannot start ngspice: *" [dict get [lindex $results 0] error]] \
        [dict get [::blankfill::pool::stats] failed] [dict get [::blankfill::pool::stats] runs]
} -result {{failed failed failed} 1 3 0}

test pool-fail-7 {error lines are told from warnings and measurements} -body {
    puts "checks: the line classifier on lines taken from real ngspice output"
    lmap line {
        "Error: Transient op failed, timestep too small"
        "Fatal error: detected during BSIM4v5.5.0 parameter checking for "
        "Warning: Dynamic gmin stepping failed"
        "Warning: source stepping failed"
        "dc sweep: no convergence"
        "tran simulation(s) aborted"
        "Warning: Pdibl1 = -0.725104 is negative."
        "warning, can't find model 'nosuchmodel' from line"
        "option SCALE: Scale is set to 1e-06 for instance and model parameters"
        "Note: Transient op finished successfully"
        "tpd_0               =  7.646122e-12 targ=  1.013896e-09 trig=  1.006250e-09"
    } {::blankfill::pool::error_line $line}
} -result {1 1 1 1 1 1 0 0 0 0 0}

foreach {order names} {forward {short medium long} reverse {long medium short}} {
    test pool-jobs-$order "three unequal jobs ($names) never run more than two at once" -body {
        puts "checks: -jobs 2 with runs of about 0.3, 1.2 and 2.5 s started as $names"
        fresh -jobs 2
        set stops {short 60n medium 250n long 500n}
        set decks [lmap name $names {rc_deck $name [dict get $stops $name]}]
        set results [run_watched $decks]
        set stats [::blankfill::pool::stats]
        puts "  pool max_running [dict get $stats max_running], seen by ps $::peak,\
            [lmap result $results {list [dict get $result name] [dict get $result status]}]"
        list [dict get $stats max_running] [expr {$::peak <= 2}] [expr {$::peak >= 2}] \
            [lmap result $results {dict get $result name}] \
            [lmap result $results {dict get $result status}] [dict get $stats runs]
    } -result [list 2 1 1 $names {ok ok ok} 3]
}

test pool-jobs-3 {the watcher sees three runs when three are allowed} -body {
    puts "checks: with -jobs 3 both the pool and ps see three runs at once"
    fresh -jobs 3
    set decks [lmap name {short medium long} stop {60n 250n 500n} {rc_deck $name $stop}]
    set results [run_watched $decks]
    puts "  pool max_running [dict get [::blankfill::pool::stats] max_running], seen by ps $::peak"
    list [dict get [::blankfill::pool::stats] max_running] $::peak \
        [lmap result $results {dict get $result status}]
} -result {3 3 {ok ok ok}}

# A process that submits four RC decks to the pool of a shared build folder
proc submitter {label stops} {
    set script [file join $::scratch $label.tcl]
    set lines [list "source [list [file join $::root lib blankfill pool.tcl]]" \
        "::blankfill::pool::configure -build [list $::scratch] -jobs 2" "set decks {}"]
    foreach stop $stops {
        lappend lines "lappend decks [list [rc_deck $label-$stop $stop]]"
    }
    lappend lines {puts [lmap result [::blankfill::pool::run $decks] {dict get $result status}]}
    file mkdir $::scratch
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    return [open |[list [info nameofexecutable] $script 2>@1] r]
}

# Pids of the ngspice processes below some processes
proc ngspice_below {roots} {
    set found {}
    catch {
        set children [dict create]
        set names [dict create]
        foreach line [split [exec ps -e -o pid=,ppid=,comm=] \n] {
            lassign $line child parent name
            dict lappend children $parent $child
            dict set names $child $name
        }
        set queue $roots
        while {[llength $queue]} {
            set queue [lassign $queue parent]
            if {[dict exists $children $parent]} {
                foreach child [dict get $children $parent] {
                    if {[dict get $names $child] eq "ngspice"} {
                        lappend found $child
                    }
                    lappend queue $child
                }
            }
        }
    }
    return $found
}

proc watch_roots {roots} {
    set count [llength [ngspice_below $roots]]
    if {$count > $::peak} {
        set ::peak $count
    }
    set ::watcher [after 40 [list watch_roots $roots]]
}

# Read every channel to its end while the event loop runs
proc read_all {channels} {
    set ::open_channels [llength $channels]
    foreach channel $channels {
        set ::channel_output($channel) ""
        fconfigure $channel -blocking 0
        fileevent $channel readable [list apply {{channel} {
            append ::channel_output($channel) [read $channel]
            if {[eof $channel]} {
                fileevent $channel readable {}
                incr ::open_channels -1
            }
        }} $channel]
    }
    while {$::open_channels > 0} {
        vwait ::open_channels
    }
    set outputs {}
    foreach channel $channels {
        fconfigure $channel -blocking 1
        catch {close $channel}
        lappend outputs [string trim $::channel_output($channel)]
    }
    return $outputs
}

test pool-processes-1 {two processes that each submit four decks never run more than two ngspice jobs at once} -body {
    puts "checks: two processes with -jobs 2 each share the two slots of one build folder"
    file delete -force $::scratch
    set ::peak 0
    set first [submitter first {200n 250n 300n 350n}]
    set second [submitter second {210n 260n 310n 360n}]
    watch_roots [concat [pid $first] [pid $second]]
    set outputs [read_all [list $first $second]]
    after cancel $::watcher
    puts "  ngspice jobs seen at once $::peak, results $outputs"
    list [expr {$::peak <= 2}] [expr {$::peak == 2}] $outputs
} -result {1 1 {{ok ok ok ok} {ok ok ok ok}}}

test pool-processes-2 {a process killed while its jobs run leaves the other with its results and no partial cache entry} -body {
    puts "checks: the first process is killed once its jobs have started, the second runs on"
    file delete -force $::scratch
    set first [submitter first {400n 400n 400n 400n}]
    set second [submitter second {100n 120n 140n 160n}]
    set killed [pid $first]
    while {![llength [set orphans [ngspice_below $killed]]]} {
        after 20
    }
    exec kill -9 {*}$killed
    set output [lindex [read_all [list $second]] 0]
    catch {close $first}

    # wait for the jobs that the killed process left running
    while {[llength [lmap orphan $orphans {expr {[file exists /proc/$orphan] ? $orphan : [continue]}}]]} {
        after 50
    }
    set partial [glob -nocomplain -directory [file join $::scratch cache] *.tmp]
    set unreadable 0
    foreach path [glob -nocomplain -directory [file join $::scratch cache] *.json] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp {^\{.*\}\s*$} $text]} {
            incr unreadable
        }
    }
    puts "  second process $output, partial entries [llength $partial], unreadable entries $unreadable"
    list $output [llength $partial] $unreadable
} -result {{ok ok ok ok} 0 0}

test pool-configure-1 {the job count comes from BLANK_FILL_JOBS and is checked} -body {
    puts "checks: BLANK_FILL_JOBS sets the default, bad counts and options are refused"
    set ::env(BLANK_FILL_JOBS) 3
    fresh
    set jobs $::blankfill::pool::jobs
    unset ::env(BLANK_FILL_JOBS)
    fresh
    set default $::blankfill::pool::jobs
    set errors {}
    foreach bad {{-jobs 0} {-jobs two} {-threads 2} {-jobs}} {
        catch {::blankfill::pool::configure -build $::scratch {*}$bad} message
        lappend errors $message
    }
    puts "  from the environment $jobs, default $default"
    foreach message $errors {
        puts "  refused: $message"
    }
    list $jobs $default [llength [lsearch -all $errors *must*]] [llength [lsearch -all $errors *option*]] \
        [llength [lsearch -all $errors usage*]]
} -result {3 2 2 1 1}

file delete -force $scratch
cleanupTests
