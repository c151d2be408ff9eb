# Shared helpers

package require json
package require json::write

namespace eval ::blankfill::util {}

# Encode a Tcl value as JSON
# Numbers stay numbers, a dict whose keys are names becomes an object, other
# lists become arrays. Tag a value {@list ...} to force an array, {@string x}
# to force a string.
proc ::blankfill::util::json {value} {
    json::write indented 0
    return [Encode $value]
}

proc ::blankfill::util::Encode {value} {
    if {[string is double -strict $value]} {
        # write infinities as strings, because JSON has no such number
        if {[string is double -strict $value] && ($value > 1e308 || $value < -1e308 || $value != $value)} {
            return [json::write string $value]
        }
        return $value
    }
    if {[string index $value 0] eq "@" && [llength $value] >= 1} {
        switch -- [lindex $value 0] {
            @list {
                set items {}
                foreach item [lrange $value 1 end] {
                    lappend items [Encode $item]
                }
                return [json::write array {*}$items]
            }
            @string {
                return [json::write string [lindex $value 1]]
            }
        }
    }
    if {[catch {llength $value} length] || $length <= 1} {
        return [json::write string $value]
    }
    if {$length % 2 == 0} {
        set object 1
        foreach {key item} $value {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_./:-]*$} $key]} {
                set object 0
                break
            }
        }
        if {$object} {
            set pairs {}
            foreach {key item} $value {
                lappend pairs $key [Encode $item]
            }
            return [json::write object {*}$pairs]
        }
    }
    set items {}
    foreach item $value {
        lappend items [Encode $item]
    }
    return [json::write array {*}$items]
}

# Write a file through a temporary name
proc ::blankfill::util::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::blankfill::util::read_file {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::blankfill::util::write_json {path value} {
    write_file $path [json $value]\n
}

proc ::blankfill::util::read_json {path} {
    return [json::json2dict [read_file $path]]
}

# Print a progress line
proc ::blankfill::util::log {args} {
    puts "[clock format [clock seconds] -format %H:%M:%S] [join $args]"
    flush stdout
}

# Median and largest of absolute values
proc ::blankfill::util::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle] + [lindex $sorted [expr {$middle - 1}]])}]
}

proc ::blankfill::util::largest_abs {values} {
    if {![llength $values]} {
        error "largest of no values"
    }
    set best 0.0
    foreach value $values {
        set best [expr {max($best, abs($value))}]
    }
    return $best
}

proc ::blankfill::util::range {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# CPU seconds of this process's waited-for children
# The figures are cutime and cstime of /proc/PID/stat, read by this process itself:
# a child such as cat would report its own children, which are none.
proc ::blankfill::util::child_cpu {} {
    return [lindex [process_times] 1]
}

# CPU seconds of this process itself, user and system
proc ::blankfill::util::own_cpu {} {
    return [lindex [process_times] 0]
}

# CPU seconds {own children} of this process from /proc/PID/stat
proc ::blankfill::util::process_times {} {
    variable clock_ticks
    if {![info exists clock_ticks]} {
        set clock_ticks [exec getconf CLK_TCK]
    }
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    return [stat_times $text $clock_ticks]
}

# CPU seconds {own children} from the text of /proc/PID/stat
# The command name in parentheses may hold spaces, so fields are counted after its last ')'.
proc ::blankfill::util::stat_times {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "garbled process status: no command name"
    }
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "garbled process status: [llength $times] of the four times"
    }
    foreach value $times {
        if {![string is entier -strict $value]} {
            error "garbled process status: time \"$value\" is not a count of ticks"
        }
    }
    lassign $times user system children_user children_system
    return [list [expr {($user + $system) / double($ticks)}] [expr {($children_user + $children_system) / double($ticks)}]]
}

# Processes that run at once, one a core unless BLANK_FILL_PROCESSES says otherwise
proc ::blankfill::util::processes {} {
    if {[info exists ::env(BLANK_FILL_PROCESSES)] && $::env(BLANK_FILL_PROCESSES) ne ""} {
        set count $::env(BLANK_FILL_PROCESSES)
    } elseif {[catch {exec getconf _NPROCESSORS_ONLN} count]} {
        error "can't count the cores: $count"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "process count must be a positive integer, got \"$count\""
    }
    return $count
}
