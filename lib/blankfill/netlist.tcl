# Cell netlist reader

namespace eval ::blankfill::netlist {
    variable supplies {power VPWR ground VGND nwell VPB pwell VNB}
    variable dropped {topography area perim}
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc ::blankfill::netlist::kit_file {kit} {
    switch -- $kit {
        sky130hd {
            return [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        }
        sky130hdll {
            return [file join [pdk_root] sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl]
        }
    }
    error "unknown kit \"$kit\" (known kits: sky130hd sky130hdll)"
}

proc ::blankfill::netlist::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Convert a SPICE number with an optional scale suffix
proc ::blankfill::netlist::number {text} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa suffix]} {
        error "garbled number \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    set suffix [string tolower $suffix]
    foreach {key scale} $scales {
        if {[string match $key* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "garbled number \"$text\""
}

proc ::blankfill::netlist::count {text what card} {
    if {[catch {number $text} value]} {
        error "card $card: $value"
    }
    if {$value < 1 || $value != round($value)} {
        error "card $card: $what=$text is not a positive whole number"
    }
    return [expr {round($value)}]
}

# Read the lines of one subcircuit
proc ::blankfill::netlist::subckt_lines {path cell} {
    if {![file readable $path]} {
        error "netlist file \"$path\" is missing or unreadable"
    }
    set channel [open $path r]
    set data [::read $channel]
    close $channel

    set lines {}
    set inside 0
    foreach line [split $data \n] {
        set line [string trimright $line "\r\t "]
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $cell]} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return $lines
        }
    }
    if {$inside} {
        error "cell \"$cell\" has no .ends in $path"
    }
    error "cell \"$cell\" is not in $path"
}

# Join continuation lines and pick out pin directions
proc ::blankfill::netlist::cards {lines cell} {
    set cards {}
    set pins {}
    foreach line $lines {
        set trimmed [string trimleft $line]
        if {[regexp -nocase {^\*\s*\.pininfo\s+(.*)$} $trimmed -> marks]} {
            foreach mark [regexp -all -inline {\S+} $marks] {
                if {![regexp {^(.+):([A-Za-z])$} $mark -> pin direction]} {
                    error "cell $cell: garbled .PININFO entry \"$mark\""
                }
                dict set pins $pin [string toupper $direction]
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                error "cell $cell: continuation line with no card before it"
            }
            lset cards end "[lindex $cards end] [string trim [string range $trimmed 1 end]]"
            continue
        }
        lappend cards $line
    }
    return [list $cards $pins]
}

# Split a card into name, nodes, model and keyed values
proc ::blankfill::netlist::split_card {card cell} {
    regsub -all {\s*=\s*} $card = card
    set tokens [regexp -all -inline {\S+} $card]
    set positional {}
    set keys {}
    foreach token $tokens {
        if {[string first = $token] >= 0} {
            set parts [split $token =]
            if {[llength $parts] != 2 || [lindex $parts 0] eq "" || [lindex $parts 1] eq ""} {
                error "cell $cell: garbled parameter \"$token\" in \"$card\""
            }
            lappend keys [lindex $parts 0] [lindex $parts 1]
        } elseif {[llength $keys]} {
            error "cell $cell: node after parameters in \"$card\""
        } else {
            lappend positional $token
        }
    }
    return [list $positional $keys]
}

# Parse one transistor card
proc ::blankfill::netlist::device {card cell} {
    variable dropped
    lassign [split_card $card $cell] positional keys
    set name [lindex $positional 0]
    set letter [string toupper [string index $name 0]]
    if {$letter ni {M X}} {
        error "cell $cell: unsupported card \"$card\""
    }
    if {[llength $positional] != 6} {
        error "cell $cell: card $name has [expr {[llength $positional] - 2}] nodes, a transistor needs 4: \"$card\""
    }
    lassign [lrange $positional 1 5] drain gate source bulk model

    set simulated $model
    if {$letter eq "M" && ![string match -nocase sky130_fd_pr__* $model]} {
        set simulated sky130_fd_pr__$model
    }
    set lower [string tolower $simulated]
    if {[string match *nfet* $lower]} {
        set type n
    } elseif {[string match *pfet* $lower]} {
        set type p
    } else {
        error "cell $cell: card $name uses \"$model\", which is not a transistor"
    }

    # Fold fingers and multipliers
    set fingers 1
    set width ""
    set length ""
    set params {}
    foreach {key value} $keys {
        set key [string tolower $key]
        switch -- $key {
            w - l {
                if {[catch {number $value} size]} {
                    error "cell $cell: card $name: $size"
                }
                set [expr {$key eq "w" ? "width" : "length"}] [format %.6g [expr {$size * 1e-6}]]
            }
            nf - m - mult { set fingers [expr {$fingers * [count $value $key $name]}] }
            default {
                if {$key ni $dropped} {
                    dict set params $key $value
                }
            }
        }
    }
    if {$width eq "" || $length eq ""} {
        error "cell $cell: card $name has no w or l: \"$card\""
    }

    # Write the card as ngspice simulates it
    if {$letter eq "M"} {
        set text [list X$name $drain $gate $source $bulk $simulated]
        foreach {key value} $keys {
            if {[string tolower $key] ni $dropped} {
                lappend text $key=$value
            }
        }
        set text [join $text " "]
    } else {
        set text [string trim $card]
    }

    set result [dict create name $name cards [list $name] model $simulated type $type \
        d $drain g $gate s $source b $bulk w $width l $length nf $fingers params $params]
    return [list $result $text]
}

# Merge parallel fingers
proc ::blankfill::netlist::merge {devices} {
    set merged {}
    set index {}
    foreach device $devices {
        dict with device {}
        set key [list $model $w $l [lsort -stride 2 -index 0 $params] $g $b [lsort [list $d $s]]]
        if {[dict exists $index $key]} {
            set position [dict get $index $key]
            set first [lindex $merged $position]
            dict incr first nf $nf
            dict lappend first cards $name
            lset merged $position $first
        } else {
            dict set index $key [llength $merged]
            lappend merged $device
        }
    }
    return $merged
}

proc ::blankfill::netlist::read {kit cell {path ""}} {
    variable supplies
    # Check the kit name even when a test file replaces the kit file
    set kit_path [kit_file $kit]
    if {$path eq ""} {
        set path $kit_path
    }
    set lines [subckt_lines $path $cell]
    lassign [cards $lines $cell] cards pins

    # Read the header and ends lines
    set header [lindex $cards 0]
    set ends [lindex $cards end]
    set words [lindex [split_card $header $cell] 0]
    set name [lindex $words 1]
    set ports [lrange $words 2 end]
    set result [dict create cell $name kit $kit ports $ports]
    foreach {role port} $supplies {
        if {$port ni $ports} {
            error "cell $cell has no $port port"
        }
        dict set result $role $port
    }

    # Parse the transistors
    set devices {}
    set text [list $header]
    foreach card [lrange $cards 1 end-1] {
        lassign [device $card $cell] parsed written
        lappend devices $parsed
        lappend text $written
    }
    lappend text $ends
    if {![llength $devices]} {
        error "cell $cell has no transistors"
    }

    # Sort ports by what they connect to
    set gates {}
    set diffusions {}
    foreach device $devices {
        dict set gates [dict get $device g] 1
        dict set diffusions [dict get $device d] 1
        dict set diffusions [dict get $device s] 1
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in [dict values $supplies]} {
            continue
        }
        if {[dict exists $diffusions $port]} {
            set role O
            lappend outputs $port
        } elseif {[dict exists $gates $port]} {
            set role I
            lappend inputs $port
        } else {
            error "cell $cell: port $port connects to no transistor"
        }
        if {[dict exists $pins $port] && ([dict get $pins $port] eq "I") != ($role eq "I")} {
            error "cell $cell: port $port is marked :[dict get $pins $port] in .PININFO but connects as [expr {$role eq {I} ? {an input} : {an output}}]"
        }
    }
    if {![llength $outputs]} {
        error "cell $cell has no output port"
    }

    dict set result inputs $inputs
    dict set result outputs $outputs
    dict set result devices [merge $devices]
    dict set result text "[join $text \n]\n"
    return $result
}

proc ::blankfill::netlist::geometries {devices} {
    set seen {}
    set result {}
    foreach device $devices {
        set key [list [dict get $device model] [dict get $device w] [dict get $device l] \
            [lsort -stride 2 -index 0 [dict get $device params]]]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend result [dict create model [dict get $device model] type [dict get $device type] \
                w [dict get $device w] l [dict get $device l] params [dict get $device params]]
        }
    }
    return $result
}

proc ::blankfill::netlist::card {geometry name d g s b {nf 1}} {
    foreach key {model w l params} {
        if {![dict exists $geometry $key]} {
            error "geometry has no $key: $geometry"
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "finger count \"$nf\" is not a positive whole number"
    }
    set words [list X$name $d $g $s $b [dict get $geometry model]]
    lappend words w=[format %.6g [expr {[dict get $geometry w] * 1e6}]]
    lappend words l=[format %.6g [expr {[dict get $geometry l] * 1e6}]]
    if {$nf != 1} {
        lappend words nf=$nf
    }
    dict for {key value} [dict get $geometry params] {
        lappend words $key=$value
    }
    return [join $words " "]
}
