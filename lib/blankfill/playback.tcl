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

    # cells of ACM devices against the predictor and against the kit transistors,
    # as {relative share, absolute floor} of the tolerance
    variable predictor_limit {0.01 0.4e-12}
    variable kit_limit {0.05 2e-12}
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

# Errors of one comparison in tolerance units
#   pairs   list of {value reference ?where?}
#   share   relative part of the tolerance
#   floor   absolute floor of the tolerance, in seconds
# Returns {worst median points where}; the worst is the largest absolute error, and
# where is the label of the pair that gave it.
proc ::blankfill::playback::tolerance_errors {pairs share floor} {
    if {![llength $pairs]} {
        error "no points to compare"
    }
    set errors {}
    set worst -1.0
    set where ""
    foreach pair $pairs {
        lassign $pair value reference label
        foreach number [list $value $reference] {
            if {![string is double -strict $number] || $number != $number} {
                error "playback figure \"$number\" is not a number"
            }
        }
        set error [expr {abs($value - $reference) / max($share * abs($reference), $floor)}]
        lappend errors $error
        if {$error > $worst} {
            set worst $error
            set where $label
        }
    }
    return [dict create worst $worst median [::blankfill::util::median $errors] points [llength $errors] where $where]
}

# Written index values of a group edge that lie between the kit's, in both axes
# Returns the {transition load} pairs whose transition and load are both off the kit grid.
proc ::blankfill::playback::between_values {group grid} {
    set transitions {}
    foreach transition [dict get $group index_1] {
        if {![among [list $transition 1.0] [lmap kit [dict get $grid transitions] {list $kit 1.0}]]} {
            lappend transitions $transition
        }
    }
    set loads {}
    foreach load [dict get $group index_2] {
        if {![among [list 1.0 $load] [lmap kit [dict get $grid loads] {list 1.0 $kit}]]} {
            lappend loads $load
        }
    }
    set pairs {}
    foreach transition $transitions {
        foreach load $loads {
            lappend pairs [list $transition $load]
        }
    }
    return $pairs
}

# Direct kit value of a written entry from a group edge's verification
# Returns {delay slew}; an entry that verification did not simulate fails.
proc ::blankfill::playback::kit_value {group pair} {
    foreach entry [dict get $group verification direct] {
        lassign $entry transition load delay slew
        if {[among [list $transition $load] [list $pair]]} {
            return [list $delay $slew]
        }
    }
    error "[dict get $group name]: verification holds no direct run at [point_text $pair], so the playback has no kit value there"
}

# Comparison pairs of the table entries that the played side states make together
# with the kit's entries, for a group edge of more than one side state
#   played   {transition load state delay slew} of the ACM cell
#   group    the group edge as the characterisation kept it, whose verification holds
#            the kit's entries
#   library  the library, for the input ramp and the supply
# Each entry's delay is the slowest state's and its slew the largest weighted slew over
# the states, by calibrate::combine, as the written tables and verification take them.
# Returns {value reference label} for the delay and the slew of every point played.
proc ::blankfill::playback::entry_pairs {played group library} {
    set states [dict create]
    foreach item $played {
        lassign $item transition load state delay slew
        dict lappend states [list $transition $load] [list $state [dict create delay $delay slew $slew]]
    }
    set pairs {}
    dict for {pair simulated} $states {
        set entry [::blankfill::calibrate::combine $simulated [::blankfill::calibrate::ramp $library [lindex $pair 0]] \
            [dict get $library vdd]]
        foreach kind {delay slew} reference [kit_value $group $pair] {
            lappend pairs [list [dict get $entry $kind] $reference "$kind of the table entry at [point_text $pair]"]
        }
    }
    return $pairs
}

# Figures {delay slew} of one side state at one point, from a list of {transition load
# state delay slew} as verify::slowest_of gives them; empty when the list has none
proc ::blankfill::playback::state_figures {figures transition load state} {
    foreach item $figures {
        lassign $item t c s delay slew
        if {$s == $state && [among [list $transition $load] [list [list $t $c]]]} {
            return [list $delay $slew]
        }
    }
    return {}
}

# Keys {transition load state} of played figures that a list of kit figures lacks
proc ::blankfill::playback::unsimulated {played kit} {
    set missing {}
    foreach item $played {
        if {![llength [state_figures $kit {*}[lrange $item 0 2]]]} {
            lappend missing [lrange $item 0 2]
        }
    }
    return $missing
}

# Comparison pairs of a cell model with the kit transistors, each side state against
# the same state, since a cell model runs in one side state at a time
#   played  {transition load state delay slew} of the ACM cell
#   kit     the same of the kit transistors
#   states  the group's side states, each a dict from pin to level
# Returns {value reference label} for the delay and the slew of every figure played; a
# figure with no kit figure of its own state and point fails.
proc ::blankfill::playback::state_pairs {played kit states} {
    set pairs {}
    foreach item $played {
        lassign $item transition load state delay slew
        set where "[point_text [list $transition $load]][state_text [lindex $states $state]]"
        set reference [state_figures $kit $transition $load $state]
        if {![llength $reference]} {
            error "no kit transient at $where"
        }
        foreach kind {delay slew} value [list $delay $slew] kit_value $reference {
            lappend pairs [list $value $kit_value "$kind at $where"]
        }
    }
    return $pairs
}

# A side state as ", PIN=LEVEL ...", or nothing for a group with no side input
proc ::blankfill::playback::state_text {state} {
    if {![dict size $state]} {
        return ""
    }
    return ", [join [lmap {pin level} $state {string cat $pin = $level}]]"
}

# A {transition load} pair in ns and pF
proc ::blankfill::playback::point_text {pair} {
    return [format "%.4g ns, %.4g pF" [expr {1e9 * [lindex $pair 0]}] [expr {1e12 * [lindex $pair 1]}]]
}

# Model name of a fitted geometry on the exported card
proc ::blankfill::playback::model_name {key} {
    return acm_[regsub -all {[^A-Za-z0-9_]} $key _]
}

# Fit of every device of a cell, as {device geometry-key}
proc ::blankfill::playback::device_keys {cell} {
    set result {}
    foreach device [dict get $cell devices] {
        dict set result [dict get $device name] [::blankfill::devfit::key [dict create model [dict get $device model] \
            type [dict get $device type] w [dict get $device w] l [dict get $device l] params [dict get $device params]]]
    }
    return $result
}

# Subcircuit of a cell built from ACM devices, with the kit cell's name and ports
# The merged devices carry their finger count as nf, which the model scales by, so no
# instance needs a multiplier.
proc ::blankfill::playback::cell_text {cell} {
    set lines [list ".subckt [dict get $cell cell] [join [dict get $cell ports]]"]
    set keys [device_keys $cell]
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        lappend lines [instance $name [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [model_name [dict get $keys $name]] [dict get $device w] [dict get $device l] [dict get $device nf]]
    }
    lappend lines ".ends [dict get $cell cell]"
    return [join $lines \n]
}

# Model cards of the geometries that some cells use
proc ::blankfill::playback::cards {cells fits} {
    set keys {}
    foreach cell $cells {
        foreach key [dict values [device_keys $cell]] {
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }
    set lines {}
    foreach key $keys {
        set found {}
        foreach fitted $fits {
            if {[dict get $fitted key] eq $key} {
                set found [dict get $fitted params]
            }
        }
        if {$found eq ""} {
            error "no device fit for $key"
        }
        lappend lines [card [model_name $key] $found]
    }
    return [join $lines \n]
}

# Whether a {transition load} pair is among some pairs, to 1e-9 relative
proc ::blankfill::playback::among {pair pairs} {
    lassign $pair transition load
    foreach other $pairs {
        lassign $other t c
        if {abs($t - $transition) <= 1e-9 * $transition && abs($c - $load) <= 1e-9 * $load} {
            return 1
        }
    }
    return 0
}

# Initial conditions of a circuit's DC start, as one .ic line
# ngspice finds no operating point for a cell of these devices from its all-zero
# first guess, so the transients start from the predictor's own DC solution (uic).
proc ::blankfill::playback::initial_conditions {circuit ports} {
    set library [dict get $circuit library]
    set vdd [dict get $library vdd]
    set before [expr {[dict get $circuit arc edge] eq "rise" ? 0.0 : $vdd}]
    set params {kappa 1.0 dV 0.0 Cp 0.0 load 0.0}
    set volts [lindex [::blankfill::predict::settle $circuit $params $before [dict get $circuit guess]] 0]
    set terms {}
    dict for {net value} [dict get $circuit known] {
        if {$net eq [dict get $circuit arc pin]} {
            set value $before
        }
        lappend terms "v([::blankfill::verify::node $net])=[format %.9g $value]"
    }
    foreach net [dict get $circuit unknown] value $volts {
        set node [::blankfill::verify::node $net]
        if {$net ni $ports} {
            set node xdut.$node
        }
        lappend terms "v($node)=[format %.9g $value]"
    }
    return ".ic [join $terms]"
}

# Play back one characterised cell built from ACM devices
# Returns {name cell groups}, each group edge with its figures against the predictor
# and against the kit transistors.
proc ::blankfill::playback::cell {build corner name fits models_text} {
    variable predictor_limit
    variable kit_limit
    set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
    set kit [dict get $result kit]
    set library [::blankfill::flow::library $kit $corner]
    set cell [::blankfill::netlist::read $kit $name]
    set grid [::blankfill::flow::grid $kit $corner $name]
    set context [dict create cell $cell library $library grid $grid \
        models [::blankfill::devfit::device_models $cell $fits]]
    set acm_cell [dict replace $cell text [cell_text $cell]]
    set on_current [::blankfill::flow::on_current $cell $fits]
    set kit_context [dict replace $context on_current $on_current unit $name]
    set pairs {}
    foreach transition [dict get $grid transitions] {
        foreach load [dict get $grid loads] {
            lappend pairs [list $transition $load]
        }
    }

    set groups {}
    foreach group [dict get $result groups] {
        # A group edge that could not be predicted has nothing to play back against.
        if {[dict exists $group failure]} {
            continue
        }
        set arcs [::blankfill::logic::arcs $cell]
        set match {}
        foreach candidate $arcs {
            if {[dict get $candidate pin] eq [dict get $group pin] && [dict get $candidate output] eq [dict get $group output]
                    && [dict get $candidate sense] eq [dict get $group sense]} {
                set match $candidate
            }
        }
        set edge [dict get $group edge]

        # simulate each side state at every kit grid point and at every written entry between
        # kit grid points in both axes, from the predictor's DC start; a table whose
        # refinement fell short is left out of the library and verified on the kit grid
        # alone, so it is played there alone
        set between [expr {[dict get $group short] ? {} : [between_values $group $grid]}]
        set against_predictor {}
        set played {}
        foreach state [dict get $match states] state_index [::blankfill::util::range [llength [dict get $match states]]] {
            set circuit [::blankfill::predict::side_circuit $context $match $state $edge]
            set points [lmap pair [concat $pairs $between] {
                dict create arc [::blankfill::logic::arc $match $state $edge] transition [lindex $pair 0] load [lindex $pair 1]
            }]
            set label "[dict get $result cell]-playback-[string map {/ _} [dict get $group name]]-[join [dict values $state] {}]"
            set simulated [::blankfill::verify::simulate $label $acm_cell $library [dict get $library process] \
                [dict get $library temp] $on_current $points "$models_text\n[initial_conditions $circuit [dict get $cell ports]]" 1]

            # Compare with the predictor at kappa 1, dV 0 and Cp 0, whose values the
            # characterisation kept where it made them.
            set kept {}
            if {[dict exists $group origin_predictions]} {
                set kept [lindex [dict get $group origin_predictions] $state_index]
            }
            foreach pair [concat $pairs $between] direct $simulated position [::blankfill::util::range [llength $simulated]] {
                if {[lindex $direct 0] eq "failed"} {
                    error "$name [dict get $group name]: ACM playback at $pair failed: [lindex $direct 1]"
                }
                lappend played [list {*}$pair $state_index [dict get $direct delay] [dict get $direct slew]]
                if {$position >= [llength $pairs]} {
                    continue
                }
                if {[llength $kept] == [llength $pairs]} {
                    lassign [lindex $kept $position] delay slew
                    set predicted [dict create delay $delay slew $slew]
                } else {
                    set predicted [::blankfill::predict::cached $circuit {1.0 0.0 0.0} {*}$pair]
                }
                foreach kind {delay slew} {
                    lappend against_predictor [list [dict get $predicted $kind] [dict get $direct $kind]]
                }
            }
        }

        # Compare each side state with the same state on the kit transistors at every
        # point played, calibration points as well, since the exported model carries the
        # device fit alone. Verification simulated every state at the kit grid points
        # and the slowest predicted state with its ties between them; a state and point
        # that it did not simulate is simulated here on the kit transistors.
        if {![dict exists $group verification state_direct]} {
            error "$name [dict get $group name]: the verification holds no figures of its side states; characterise the cell again"
        }
        set kit_figures [dict get $group verification state_direct]
        set missing [unsimulated $played $kit_figures]
        if {[llength $missing]} {
            set points [lmap key $missing {
                lassign $key transition load state_index
                dict create arc [::blankfill::logic::arc $match [lindex [dict get $match states] $state_index] $edge] \
                    transition $transition load $load
            }]
            set simulated [::blankfill::verify::simulate_cell $kit_context "playback-kit-[string map {/ _} [dict get $group name]]" $points]
            foreach key $missing direct $simulated {
                set state_index [lindex $key 2]
                if {[lindex $direct 0] eq "failed"} {
                    error "$name [dict get $group name]: the kit transient at [point_text [lrange $key 0 1]][state_text [lindex [dict get $match states] $state_index]] failed: [lindex $direct 1]"
                }
                lappend kit_figures [list {*}$key [dict get $direct delay] [dict get $direct slew]]
            }
        }
        set against_kit [state_pairs $played $kit_figures [dict get $match states]]

        # Compare the table entries that the states make together as well, the slowest
        # state's delay and the largest weighted slew, with the kit's entries that
        # verification measured, as a library characterised on the model would write them.
        if {[llength [dict get $match states]] > 1} {
            lappend against_kit {*}[entry_pairs $played $group $library]
        }
        lappend groups [dict create name [dict get $group name] between [llength $between] states [llength [dict get $match states]] \
            kit_runs [llength $missing] \
            predictor [tolerance_errors $against_predictor {*}$predictor_limit] \
            kit [tolerance_errors $against_kit {*}$kit_limit]]
    }
    return [dict create name $name kit $kit groups $groups]
}

# Group edges of played-back cells that miss the kit transistors, as {key worst where}
proc ::blankfill::playback::kit_misses {played corner} {
    set misses {}
    foreach cell $played {
        foreach group [dict get $cell groups] {
            set worst [dict get $group kit worst]
            if {$worst > 1.0} {
                lappend misses [list "blank-fill:playback:[dict get $cell name]/$corner/[dict get $group name]" $worst \
                    [dict get $group kit where]]
            }
        }
    }
    return $misses
}

# Group edges whose playback against the predictor misses, as messages
proc ::blankfill::playback::predictor_misses {played} {
    set misses {}
    foreach cell $played {
        foreach group [dict get $cell groups] {
            set worst [dict get $group predictor worst]
            if {$worst > 1.0} {
                lappend misses [format "%s %s: the ACM cell and the predictor differ by %.2f units of 1 %% or 0.4 ps" \
                    [dict get $cell name] [dict get $group name] $worst]
            }
        }
    }
    return $misses
}

# Write the exported device models of one library
# Only cells whose every group edge played back within its kit bound are written.
proc ::blankfill::playback::export {path library corner played fits label} {
    set cells {}
    foreach entry $played {
        set pass 1
        foreach group [dict get $entry groups] {
            if {[dict get $group kit worst] > 1.0} {
                set pass 0
            }
        }
        if {$pass} {
            lappend cells [::blankfill::netlist::read [dict get $entry kit] [dict get $entry name]]
        }
    }
    set lines [list "* ACM device models of $library at $corner" \
        "* Written by bin/blank-fill playback from the device fits of the $label." \
        "* Each cell below played back within 5 % or 2 ps of the kit transistors at every kit grid point and at every" \
        "* written entry whose transition and load both lie between kit grid points, in each side state of each timing" \
        "* group against the same state and, for a group of several side states, in the table entry that they make." \
        "* Load models/acm.va compiled by openvaf (pre_osdi) before this file."]
    if {[llength $cells]} {
        lappend lines [cards $cells $fits]
    }
    foreach cell $cells {
        lappend lines "" [cell_text $cell]
    }
    ::blankfill::util::write_file $path [join $lines \n]\n
    return [lmap cell $cells {dict get $cell cell}]
}
