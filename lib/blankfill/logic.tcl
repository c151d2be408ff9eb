# Switch-level cell analysis

package require json::write

namespace eval ::blankfill::logic {
    variable max_inputs 8
    variable edges {rise fall}
}

proc ::blankfill::logic::rails {cell} {
    return [list [dict get $cell power] [dict get $cell ground]]
}

# Split the devices into channel-connected stages
proc ::blankfill::logic::stages {cell} {
    set rails [rails $cell]
    set devices [dict get $cell devices]

    # Group devices through shared diffusion nets
    set users {}
    foreach device $devices {
        foreach net [list [dict get $device d] [dict get $device s]] {
            if {$net ni $rails} {
                dict lappend users $net [dict get $device name]
            }
        }
    }
    set byname {}
    foreach device $devices {
        dict set byname [dict get $device name] $device
    }
    set groups {}
    set placed {}
    set count 0
    foreach device $devices {
        set start [dict get $device name]
        if {[dict exists $placed $start]} {
            continue
        }
        incr count
        dict set placed $start $count
        set queue [list $start]
        set members {}
        while {[llength $queue]} {
            set queue [lassign $queue name]
            lappend members $name
            set member [dict get $byname $name]
            foreach net [list [dict get $member d] [dict get $member s]] {
                if {$net in $rails} {
                    continue
                }
                foreach neighbour [dict get $users $net] {
                    if {![dict exists $placed $neighbour]} {
                        dict set placed $neighbour $count
                        lappend queue $neighbour
                    }
                }
            }
        }
        dict set groups $count [lsort -command [list ::blankfill::logic::by_position $devices] $members]
    }

    # Collect nets and gate loads of each stage
    set stages {}
    dict for {group members} $groups {
        set nets {}
        set driven {}
        foreach name $members {
            set device [dict get $byname $name]
            foreach net [list [dict get $device d] [dict get $device s]] {
                if {$net ni $rails && $net ni $nets} {
                    lappend nets $net
                }
            }
            lappend driven [dict get $device g]
        }
        dict set stages $group [dict create nets $nets devices $members gates $driven]
    }
    dict for {group stage} $stages {
        set outputs {}
        foreach net [dict get $stage nets] {
            set used [expr {$net in [dict get $cell outputs]}]
            dict for {other peer} $stages {
                if {$other != $group && $net in [dict get $peer gates]} {
                    set used 1
                }
            }
            if {$used} {
                lappend outputs $net
            }
        }
        dict set stages $group outputs $outputs
    }

    # Order stages from the inputs towards the outputs
    set ordered {}
    set known [concat [dict get $cell inputs] $rails]
    while {[dict size $stages]} {
        set ready ""
        dict for {group stage} $stages {
            set waiting 0
            foreach net [dict get $stage gates] {
                if {$net ni $known && $net ni [dict get $stage nets]} {
                    set waiting 1
                    break
                }
            }
            if {!$waiting} {
                set ready $group
                break
            }
        }
        if {$ready eq ""} {
            error "cell [dict get $cell cell]: stages form a loop or have an undriven gate"
        }
        set stage [dict get $stages $ready]
        lappend known {*}[dict get $stage nets]
        lappend ordered [dict create nets [dict get $stage nets] devices [dict get $stage devices] \
            outputs [dict get $stage outputs]]
        dict unset stages $ready
    }
    return $ordered
}

proc ::blankfill::logic::by_position {devices first second} {
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    return [expr {[lsearch -exact $names $first] - [lsearch -exact $names $second]}]
}

proc ::blankfill::logic::nets {cell} {
    set result {}
    foreach port [dict get $cell ports] {
        dict set result $port 1
    }
    foreach device [dict get $cell devices] {
        foreach key {d g s b} {
            dict set result [dict get $device $key] 1
        }
    }
    return [dict keys $result]
}

# Evaluate every net as a switch network
proc ::blankfill::logic::evaluate {cell inputs} {
    foreach pin [dict get $cell inputs] {
        if {![dict exists $inputs $pin]} {
            error "cell [dict get $cell cell]: no value for input $pin"
        }
        if {[dict get $inputs $pin] ni {0 1}} {
            error "cell [dict get $cell cell]: input $pin is \"[dict get $inputs $pin]\", not 0 or 1"
        }
    }
    dict for {pin value} $inputs {
        if {$pin ni [dict get $cell inputs]} {
            error "cell [dict get $cell cell]: $pin is not an input"
        }
    }

    set power [dict get $cell power]
    set ground [dict get $cell ground]
    set fixed [dict create $power 1 $ground 0 [dict get $cell nwell] 1 [dict get $cell pwell] 0]
    set fixed [dict merge $fixed $inputs]
    set values {}
    foreach net [nets $cell] {
        dict set values $net [expr {[dict exists $fixed $net] ? [dict get $fixed $net] : "X"}]
    }

    # Iterate to a fixed point
    set limit [expr {[dict size $values] + 2}]
    for {set round 0} {$round < $limit} {incr round} {
        set on {}
        set maybe {}
        foreach device [dict get $cell devices] {
            set gate [dict get $values [dict get $device g]]
            set conducting [expr {[dict get $device type] eq "n" ? 1 : 0}]
            set pair [list [dict get $device d] [dict get $device s]]
            if {$gate eq "X"} {
                lappend maybe $pair
            } elseif {$gate == $conducting} {
                lappend on $pair
                lappend maybe $pair
            }
        }
        # Count a device with an X gate as possibly on, so a net is 0 or 1 only when no such device could reach the other rail
        set next $values
        dict for {net value} $values {
            if {[dict exists $fixed $net]} {
                continue
            }
            set sure [reach $net $on $power $ground]
            set possible [reach $net $maybe $power $ground]
            if {$sure eq "power" && $possible eq "power"} {
                dict set next $net 1
            } elseif {$sure eq "ground" && $possible eq "ground"} {
                dict set next $net 0
            } else {
                dict set next $net X
            }
        }
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
    error "cell [dict get $cell cell]: switch-level evaluation did not settle in $limit rounds for $inputs"
}

# Find which rails a net reaches through the given device paths
proc ::blankfill::logic::reach {start paths power ground} {
    set seen [dict create $start 1]
    set queue [list $start]
    set found {}
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach pair $paths {
            lassign $pair a b
            if {$a eq $net} {
                set other $b
            } elseif {$b eq $net} {
                set other $a
            } else {
                continue
            }
            if {$other eq $power || $other eq $ground} {
                dict set found $other 1
            } elseif {![dict exists $seen $other]} {
                dict set seen $other 1
                lappend queue $other
            }
        }
    }
    set found [dict keys $found]
    if {$found eq [list $power]} {
        return power
    } elseif {$found eq [list $ground]} {
        return ground
    } elseif {![llength $found]} {
        return none
    }
    return both
}

proc ::blankfill::logic::vectors {pins} {
    variable max_inputs
    if {[llength $pins] > $max_inputs} {
        error "[llength $pins] inputs is more than the $max_inputs this analysis enumerates"
    }
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set vector $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend result $vector
    }
    return $result
}

proc ::blankfill::logic::check_output {cell output} {
    if {$output ni [dict get $cell outputs]} {
        error "cell [dict get $cell cell]: $output is not an output"
    }
}

proc ::blankfill::logic::truth {cell output} {
    check_output $cell $output
    set result {}
    foreach vector [vectors [dict get $cell inputs]] {
        lappend result [list $vector [dict get [evaluate $cell $vector] $output]]
    }
    return $result
}

proc ::blankfill::logic::function {cell output} {
    set minterms {}
    set code 0
    foreach row [truth $cell $output] {
        set value [lindex $row 1]
        if {$value eq "X"} {
            error "cell [dict get $cell cell]: $output is X for [lindex $row 0], so it has no function"
        }
        if {$value == 1} {
            lappend minterms $code
        }
        incr code
    }
    return [minimise [dict get $cell inputs] $minterms]
}

# Minimise an on-set with Quine-McCluskey
proc ::blankfill::logic::minimise {pins minterms} {
    set count [llength $pins]
    foreach term $minterms {
        if {![string is integer -strict $term] || $term < 0 || $term >= (1 << $count)} {
            error "minterm \"$term\" is outside 0 to [expr {(1 << $count) - 1}]"
        }
    }
    set minterms [lsort -integer -unique $minterms]
    if {![llength $minterms]} {
        return 0
    }
    if {[llength $minterms] == (1 << $count)} {
        return 1
    }

    # Combine implicants until only primes remain
    set current {}
    foreach term $minterms {
        set bits ""
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            append bits [expr {($term >> $bit) & 1}]
        }
        dict set current $bits [list $term]
    }
    set primes {}
    while {[dict size $current]} {
        set next {}
        set used {}
        set keys [dict keys $current]
        foreach first $keys {
            foreach second $keys {
                if {[string compare $first $second] >= 0} {
                    continue
                }
                set differ -1
                set distance 0
                for {set i 0} {$i < $count} {incr i} {
                    set a [string index $first $i]
                    set b [string index $second $i]
                    if {$a ne $b} {
                        if {$a eq "-" || $b eq "-"} {
                            set distance 2
                            break
                        }
                        incr distance
                        set differ $i
                    }
                }
                if {$distance == 1} {
                    set merged [string replace $first $differ $differ -]
                    dict set next $merged [lsort -integer -unique [concat [dict get $current $first] [dict get $current $second]]]
                    dict set used $first 1
                    dict set used $second 1
                }
            }
        }
        dict for {bits covered} $current {
            if {![dict exists $used $bits]} {
                dict set primes $bits $covered
            }
        }
        set current $next
    }

    # Pick the smallest cover, fewest literals next, then the first in order
    set order [lsort -command [list ::blankfill::logic::compare_terms] [dict keys $primes]]
    set best ""
    set size [llength $order]
    for {set take 1} {$take <= $size && $best eq ""} {incr take} {
        set bestcost ""
        foreach choice [combinations $order $take] {
            set covered {}
            foreach bits $choice {
                foreach term [dict get $primes $bits] {
                    dict set covered $term 1
                }
            }
            if {[dict size $covered] != [llength $minterms]} {
                continue
            }
            set literals 0
            foreach bits $choice {
                incr literals [expr {$count - [regexp -all -- - $bits]}]
            }
            if {$bestcost eq "" || $literals < $bestcost} {
                set bestcost $literals
                set best $choice
            }
        }
    }

    set products {}
    foreach bits $best {
        set literals {}
        for {set i 0} {$i < $count} {incr i} {
            switch -- [string index $bits $i] {
                1 { lappend literals [lindex $pins $i] }
                0 { lappend literals ![lindex $pins $i] }
            }
        }
        lappend products "([join $literals &])"
    }
    return [join $products " | "]
}

# Order implicants by their first literal, positive before negative
proc ::blankfill::logic::compare_terms {first second} {
    set length [string length $first]
    for {set i 0} {$i < $length} {incr i} {
        set a [string map {1 0 0 1 - 2} [string index $first $i]]
        set b [string map {1 0 0 1 - 2} [string index $second $i]]
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc ::blankfill::logic::combinations {items take} {
    if {$take == 0} {
        return [list {}]
    }
    set result {}
    set length [llength $items]
    for {set i 0} {$i <= $length - $take} {incr i} {
        set head [lindex $items $i]
        foreach rest [combinations [lrange $items [expr {$i + 1}] end] [expr {$take - 1}]] {
            lappend result [linsert $rest 0 $head]
        }
    }
    return $result
}

# Evaluate a Liberty function string
proc ::blankfill::logic::expr_value {text inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|+*^()']|\S} $text]
    if {![llength $tokens]} {
        error "empty function \"$text\""
    }
    lassign [parse_or $tokens 0 $inputs $text] value position
    if {$position != [llength $tokens]} {
        error "garbled function \"$text\" at \"[lindex $tokens $position]\""
    }
    return $value
}

proc ::blankfill::logic::parse_or {tokens position inputs text} {
    lassign [parse_and $tokens $position $inputs $text] value position
    while {[lindex $tokens $position] in {| +}} {
        lassign [parse_and $tokens [incr position] $inputs $text] right position
        set value [expr {$value | $right}]
    }
    return [list $value $position]
}

# Treat juxtaposed factors as AND, as Liberty does
proc ::blankfill::logic::parse_and {tokens position inputs text} {
    lassign [parse_xor $tokens $position $inputs $text] value position
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + )}} {
            break
        }
        lassign [parse_xor $tokens $position $inputs $text] right position
        set value [expr {$value & $right}]
    }
    return [list $value $position]
}

# Read XOR terms, which bind tighter than AND
proc ::blankfill::logic::parse_xor {tokens position inputs text} {
    lassign [parse_not $tokens $position $inputs $text] value position
    while {[lindex $tokens $position] eq "^"} {
        lassign [parse_not $tokens [incr position] $inputs $text] right position
        set value [expr {$value ^ $right}]
    }
    return [list $value $position]
}

proc ::blankfill::logic::parse_not {tokens position inputs text} {
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        lassign [parse_not $tokens [incr position] $inputs $text] value position
        set value [expr {!$value}]
    } elseif {$token eq "("} {
        lassign [parse_or $tokens [incr position] $inputs $text] value position
        if {[lindex $tokens $position] ne ")"} {
            error "garbled function \"$text\": missing \")\""
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
        incr position
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $inputs $token]} {
            error "function \"$text\" uses $token, which has no value"
        }
        set value [dict get $inputs $token]
        if {$value ni {0 1}} {
            error "function \"$text\": $token is \"$value\", not 0 or 1"
        }
        incr position
    } else {
        error "garbled function \"$text\" at \"$token\""
    }
    while {[lindex $tokens $position] eq "'"} {
        set value [expr {!$value}]
        incr position
    }
    return [list $value $position]
}

# Find the side states and sense of every input
proc ::blankfill::logic::arcs {cell} {
    set pins [dict get $cell inputs]
    set groups {}
    foreach output [dict get $cell outputs] {
        set table {}
        foreach row [truth $cell $output] {
            lassign $row vector value
            if {$value eq "X"} {
                error "cell [dict get $cell cell]: $output is X for $vector"
            }
            dict set table $vector $value
        }
        foreach pin $pins {
            set others [lsearch -all -inline -exact -not $pins $pin]
            set senses {positive_unate {} negative_unate {}}
            foreach side [vectors $others] {
                set low [dict get $table [vector $pins [dict replace $side $pin 0]]]
                set high [dict get $table [vector $pins [dict replace $side $pin 1]]]
                if {$low == $high} {
                    continue
                }
                dict lappend senses [expr {$high ? "positive_unate" : "negative_unate"}] $side
            }
            foreach sense {positive_unate negative_unate} {
                if {[llength [dict get $senses $sense]]} {
                    lappend groups [dict create pin $pin output $output sense $sense \
                        type combinational states [dict get $senses $sense]]
                }
            }
        }
    }
    return $groups
}

# Put a vector in pin order
proc ::blankfill::logic::vector {pins values} {
    set result {}
    foreach pin $pins {
        dict set result $pin [dict get $values $pin]
    }
    return $result
}

#   written  characterised group edges, each with its name, pin, sense, index_1, index_2
#            and sources {i j delay_state slew_state}, to record which side state gave
#            each written delay and slew
proc ::blankfill::logic::write_arcs {cell path {written {}}} {
    if {[file isdirectory $path]} {
        set path [file join $path arcs.json]
    }

    set functions {}
    foreach output [dict get $cell outputs] {
        lappend functions $output [json::write string [function $cell $output]]
    }
    set groups {}
    foreach group [arcs $cell] {
        set states {}
        foreach state [dict get $group states] {
            lappend states [json::write object {*}$state]
        }
        lappend groups [json::write object \
            pin [json::write string [dict get $group pin]] \
            output [json::write string [dict get $group output]] \
            sense [json::write string [dict get $group sense]] \
            type [json::write string [dict get $group type]] \
            states [json::write array {*}$states]]
    }
    set stages {}
    foreach stage [stages $cell] {
        set fields {}
        foreach key {nets devices outputs} {
            set items {}
            foreach item [dict get $stage $key] {
                lappend items [json::write string $item]
            }
            lappend fields $key [json::write array {*}$items]
        }
        lappend stages [json::write object {*}$fields]
    }
    set strings {}
    foreach key {inputs outputs} {
        set items {}
        foreach item [dict get $cell $key] {
            lappend items [json::write string $item]
        }
        dict set strings $key [json::write array {*}$items]
    }
    # side states of every written entry
    set tables {}
    foreach edge $written {
        set group {}
        foreach candidate [arcs $cell] {
            if {[dict get $candidate pin] eq [dict get $edge pin] && [dict get $candidate sense] eq [dict get $edge sense]} {
                set group $candidate
            }
        }
        if {$group eq ""} {
            error "[dict get $cell cell] has no group of [dict get $edge pin] [dict get $edge sense] for [dict get $edge name]"
        }
        set entries {}
        foreach source [dict get $edge sources] {
            lassign $source i j delay_state slew_state
            lappend entries [json::write object \
                transition [lindex [dict get $edge index_1] $i] load [lindex [dict get $edge index_2] $j] \
                delay_state [json::write object {*}[lindex [dict get $group states] $delay_state]] \
                slew_state [json::write object {*}[lindex [dict get $group states] $slew_state]]]
        }
        lappend tables [dict get $edge name] [json::write array {*}$entries]
    }

    set text [json::write object \
        cell [json::write string [dict get $cell cell]] \
        kit [json::write string [dict get $cell kit]] \
        inputs [dict get $strings inputs] \
        outputs [dict get $strings outputs] \
        functions [json::write object {*}$functions] \
        groups [json::write array {*}$groups] \
        stages [json::write array {*}$stages] \
        tables [json::write object {*}$tables]]

    # Write through a temporary file so a crash leaves no partial file
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# One group edge under characterisation
proc ::blankfill::logic::group_edges {groups} {
    variable edges
    set result {}
    foreach group $groups {
        foreach edge $edges {
            lappend result [dict create group $group edge $edge \
                name "[dict get $group pin]-[dict get $group output]/[string map {_unate {}} [dict get $group sense]]/$edge"]
        }
    }
    return $result
}

# Arc of one side state for the predictor and the decks
proc ::blankfill::logic::arc {group state edge} {
    set sense [dict get $group sense]
    return [dict create pin [dict get $group pin] output [dict get $group output] state $state \
        sense $sense edge $edge input_edge [::blankfill::verify::input_edge $sense $edge]]
}
