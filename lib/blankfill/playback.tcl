# ACM playback in ngspice

package require sha256

namespace eval ::blankfill::playback {
    variable limit 0.005

    # Below 1 nA a relative figure says little, so such points are held to an
    # absolute difference of 1e-12 A instead.
    variable current_floor 1e-9
    variable absolute_floor 1e-12

    # instance values and the deck's .temp, never on the card
    variable off_card {W L nf temp}
}

# Compile the Verilog-A model into an OSDI file
# openvaf tunes for the build machine's CPU unless told otherwise, so the
# target is generic.
proc ::blankfill::playback::compile {source target} {
    set openvaf [auto_execok openvaf]
    if {$openvaf eq ""} {
        error "openvaf is not on the PATH, so $source cannot be compiled"
    }
    if {![file isfile $source]} {
        error "no Verilog-A file $source"
    }
    set target [file normalize $target]
    file mkdir [file dirname $target]
    file delete -force $target

    # keep openvaf's first error line
    set status [catch {exec {*}$openvaf --target_cpu generic -o $target [file normalize $source] 2>@1} output]
    set text [regsub -all {\x1b\[[0-9;]*m} $output {}]
    if {$status || ![file isfile $target]} {
        set first ""
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error\M} $line]} {
                set first [string trim $line]
                break
            }
        }
        if {$first eq ""} {
            set first [string trim [lindex [split [string trim $text] \n] 0]]
        }
        file delete -force $target
        error "openvaf cannot compile $source: $first"
    }
    return $target
}

# Names of the parameters on a card, in the model's order
proc ::blankfill::playback::card_keys {} {
    variable off_card
    set keys {}
    foreach key $::blankfill::acm::keys {
        if {$key ni $off_card} {
            lappend keys $key
        }
    }
    return $keys
}

# Number as written on a card or instance line
# Tcl's own form of a double is the shortest that reads back exactly.
proc ::blankfill::playback::number {label value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        error "$label \"$value\" is not a finite number"
    }
    return [expr {double($value)}]
}

# Model card of one fitted parameter dict
proc ::blankfill::playback::card {name params} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "model name \"$name\" is not a plain SPICE name"
    }
    if {[catch {dict size $params}]} {
        error "parameters of model $name are not a dict"
    }

    # check the keys both ways
    dict for {key value} $params {
        if {$key ni $::blankfill::acm::keys} {
            error "parameter \"$key\" of model $name is not a parameter of the ACM model"
        }
    }
    set words [list .model $name acm]
    foreach key [card_keys] {
        if {![dict exists $params $key]} {
            error "parameter \"$key\" is missing from model $name"
        }
        set value [dict get $params $key]
        if {$key eq "type"} {
            switch -- $value {
                n - 1 {set value 1}
                p - -1 {set value -1}
                default {error "device type \"$value\" of model $name is neither n nor p"}
            }
        } else {
            set value [number "parameter $key of model $name" $value]
        }
        lappend words $key=$value
    }
    return [join $words " "]
}

# OSDI instance line of one device
proc ::blankfill::playback::instance {name d g s b model W L nf} {
    foreach {label value} [list W $W L $L nf $nf] {
        set $label [number "instance $name $label" $value]
        if {[set $label] <= 0} {
            error "instance $name $label = $value must be positive"
        }
    }
    if {$nf < 1} {
        error "instance $name nf = $nf must be at least 1"
    }
    return "N$name $d $g $s $b $model W=$W L=$L nf=$nf"
}

# Deck lines that load an OSDI file
# pre_osdi in a control block loads the devices before the circuit is parsed.
# The file's hash is part of the deck text, so the pool's cache, keyed by that
# text, misses whenever the model is rebuilt with a change.
proc ::blankfill::playback::loader {osdi} {
    set osdi [file normalize $osdi]
    if {![file isfile $osdi]} {
        error "no OSDI file $osdi"
    }
    set channel [open $osdi rb]
    try {
        set hash [sha2::sha256 -hex [read $channel]]
    } finally {
        close $channel
    }
    return [join [list "* [file tail $osdi] sha256 $hash" .control "pre_osdi $osdi" .endc] \n]
}

# Figure of one point: relative difference, or absolute below the current floor
# Returns {figure bound}; a point passes when figure <= bound.
proc ::blankfill::playback::difference {simulated reference {current 0}} {
    variable limit
    variable current_floor
    variable absolute_floor
    set gap [expr {abs($simulated - $reference)}]
    if {$current && max(abs($simulated), abs($reference)) < $current_floor} {
        return [list $gap $absolute_floor]
    }
    if {$reference == 0.0} {
        return [list [expr {$gap == 0.0 ? 0.0 : Inf}] $limit]
    }
    return [list [expr {$gap / abs($reference)}] $limit]
}

# Entry with the largest figure of a list of {figure ...} entries
proc ::blankfill::playback::worst {entries} {
    if {![llength $entries]} {
        error "no points to pick the worst of"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 0] > [lindex $best 0]} {
            set best $entry
        }
    }
    return $best
}

# Raise an error for a point outside its bound
# entry: {figure bound where simulated reference}
proc ::blankfill::playback::judge {key entry} {
    variable absolute_floor
    lassign $entry figure bound where simulated reference
    if {$figure <= $bound} {
        return
    }
    if {$bound == $absolute_floor} {
        error [format "%s: ngspice and the Tcl model differ by %.3g A at %s (ngspice %.6g, Tcl %.6g), more than %g A below 1 nA" \
            $key $figure $where $simulated $reference $bound]
    }
    error [format "%s: ngspice and the Tcl model differ by %.3f %% at %s (ngspice %.6g, Tcl %.6g), limit %g %%" \
        $key [expr {100.0 * $figure}] $where $simulated $reference [expr {100.0 * $bound}]]
}

# Bias label of card voltages
proc ::blankfill::playback::bias_text {volts} {
    lassign $volts VG VS VD VB
    return "VG $VG VS $VS VD $VD VB $VB"
}

# Benches of one fitted geometry around the ACM device
proc ::blankfill::playback::decks {fit corner vdd temp loader} {
    set key [dict get $fit key]
    set params [dict get $fit params]
    set type [dict get $params type]
    set card [card acm_device $params]\n[instance 1 d g s b acm_device \
        [dict get $params W] [dict get $params L] [dict get $params nf]]
    lassign [::blankfill::devfit::dc_bench acm_$key $corner $loader $card $type $vdd $temp] dc biases
    lassign [::blankfill::devfit::qg_bench acm_$key $corner $loader $card $type $vdd $temp] qg records
    return [list $dc $biases $qg $records]
}

# Compare one geometry's bench results with the Tcl evaluation
# Returns the point entries {figure bound where ngspice tcl}.
proc ::blankfill::playback::compare {fit vdd temp dc_result biases qg_result records} {
    set key [dict get $fit key]
    set params [dict replace [dict get $fit params] temp $temp]
    set type [dict get $params type]
    set prepared [::blankfill::acm::prepare $params]
    set geometry [dict get $fit geometry]
    set dc_values [::blankfill::devfit::bench_values $geometry $dc_result \
        [lmap bias $biases {string cat [lindex $bias 1] _ [lindex $bias 0]}]]
    set qg_values [::blankfill::devfit::bench_values $geometry $qg_result \
        [lmap record $records {dict get $record key}]]

    # drain current, into the drain
    set entries {}
    foreach bias $biases {
        lassign $bias point name gate source drain
        set volts [::blankfill::devfit::card_volts $type $vdd $gate $source $drain]
        set simulated [expr {-[dict get $dc_values ${name}_$point]}]
        set reference [lindex [::blankfill::acm::evaluate $prepared {*}$volts 0] 0]
        lappend entries [list {*}[difference $simulated $reference 1] \
            "DC point $point $name, [bias_text $volts]" $simulated $reference]
    }

    # gate charge from the start of each ramp, overlaps included
    foreach record $records {
        set simulated [expr {-[dict get $qg_values [dict get $record key]]}]
        set reference [::blankfill::devfit::cap_model $prepared \
            [list charge [dict get $record start] [dict get $record end] $simulated]]
        lappend entries [list {*}[difference $simulated $reference] \
            "gate charge [dict get $record key] from [bias_text [dict get $record start]] to [bias_text [dict get $record end]]" \
            $simulated $reference]
    }
    return $entries
}

# Summary of one geometry's entries, or an error at the first point outside its bound
proc ::blankfill::playback::summary {key entries} {
    variable absolute_floor
    set relative {}
    set floored {}
    foreach entry $entries {
        if {[lindex $entry 1] == $absolute_floor} {
            lappend floored $entry
        } else {
            lappend relative $entry
        }
    }
    judge $key [worst $relative]
    if {[llength $floored]} {
        judge $key [worst $floored]
    }
    set figures [lmap entry $relative {lindex $entry 0}]
    return [dict create key $key points [llength $entries] worst [lindex [worst $relative] 0] \
        median [::blankfill::util::median $figures]]
}

# Rerun the DC and gate-charge benches of every fit on the compiled model
proc ::blankfill::playback::devices {fits corner vdd temp osdi} {
    set loader [loader $osdi]
    set decks {}
    set plans {}
    foreach fit $fits {
        lassign [decks $fit $corner $vdd $temp $loader] dc biases qg records
        lappend decks $dc $qg
        lappend plans [list $fit $biases $records]
    }
    ::blankfill::util::log "playback: [llength $fits] geometries, [llength $decks] decks on [file tail $osdi]"
    set results [::blankfill::pool::run $decks]

    set summaries {}
    foreach plan $plans {dc_result qg_result} $results {
        lassign $plan fit biases records
        set key [dict get $fit key]
        set summary [summary $key [compare $fit $vdd $temp $dc_result $biases $qg_result $records]]
        ::blankfill::util::log [format "playback: %s %d points, worst %.4f %%, median %.4f %%" $key \
            [dict get $summary points] [expr {100 * [dict get $summary worst]}] [expr {100 * [dict get $summary median]}]]
        lappend summaries $summary
    }
    return $summaries
}
