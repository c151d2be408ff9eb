# SPICE deck generator

namespace eval ::blankfill::deck {
    variable corners {tt ss ff sf fs}
    variable kinds {tran dc ac}
    variable templates [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks]
}

proc ::blankfill::deck::fill {template values} {
    set text [template_text $template]

    # map every field to its value
    set map {}
    set unknown {}
    foreach field [lsort -unique [regexp -all -inline {\$\{[^{}\s]+\}} $text]] {
        set key [string range $field 2 end-1]
        if {[dict exists $values $key]} {
            lappend map $field [dict get $values $key]
        } else {
            lappend unknown $key
        }
    }
    if {[llength $unknown] == 1} {
        error "template field $unknown has no value"
    } elseif {[llength $unknown]} {
        error "template fields [join $unknown {, }] have no value"
    }
    return [string map $map $text]
}

proc ::blankfill::deck::template_text {template} {
    variable templates

    # Templates are looked up beside the package when the command line has
    # not set the root, as in the unit tests.
    set folder $templates
    if {[info exists ::blankfill::root]} {
        set folder [file join $::blankfill::root decks]
    }
    # A bare name is a template of decks/, even where the working folder holds a file of that name.
    if {[string match "*\n*" $template] || [string match "*\$\{*" $template]} {
        return $template
    } elseif {[file tail $template] eq $template && [file isfile [file join $folder $template.sp]]} {
        set path [file join $folder $template.sp]
    } elseif {[file isfile $template]} {
        set path $template
    } else {
        error "no template file $template"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::blankfill::deck::models {corner} {
    variable corners

    if {$corner ni $corners} {
        error "unknown corner $corner, expected one of [join $corners {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join [file normalize $::env(PDK_ROOT)] \
        sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "model library $path not found"
    }
    return ".lib $path $corner"
}

proc ::blankfill::deck::options {} {
    return ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
}

proc ::blankfill::deck::refuse_reload {command index} {
    # ngspice also splits control lines at semicolons
    foreach piece [split $command "\n;"] {
        if {[regexp {^\s*(\S+)} $piece -> word]
                && [string tolower $word] in {alterparam reset}} {
            error "$word in point $index would rebuild the circuit and reload\
                the models for every point: [string trim $piece]"
        }
    }
}

proc ::blankfill::deck::control {points} {
    variable kinds

    set lines {.control}
    set measures {}
    set index 0
    foreach point $points {
        set commands {}
        if {[dict exists $point commands]} {
            set commands [dict get $point commands]
        }
        set analysis [string trim [dict get $point analysis]]

        # check the point
        foreach command [list {*}$commands $analysis] {
            refuse_reload $command $index
        }
        set kind ""
        regexp {^(\S+)} $analysis -> kind
        set kind [string tolower $kind]
        if {$kind ni $kinds} {
            error "point $index has analysis \"$analysis\", expected one of [join $kinds {, }]"
        }

        # The marker lets the pool tie an ngspice error to this point.
        lappend lines "echo \"point $index\""
        lappend lines {*}$commands $analysis

        # measure and echo each value
        # A measure {NAME EXPRESSION let} takes a vector expression of the
        # analysis, for values that meas cannot find, such as an AC current
        # at a single frequency.
        set seen {}
        foreach measure [dict get $point measures] {
            lassign $measure name spec how
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                error "bad measurement name \"$name\" in point $index"
            }
            if {$name in $seen} {
                error "measurement $name appears twice in point $index"
            }
            lappend seen $name
            set label ${name}_$index
            switch -- $how {
                "" - meas {set line "meas $kind $label $spec"}
                let {set line "let $label = $spec"}
                default {error "measurement $name in point $index has method \"$how\", expected meas or let"}
            }
            refuse_reload $line $index
            lappend lines $line "echo \"$label = \$&$label\""
            lappend measures $label
        }
        incr index
    }
    lappend lines quit .endc
    return [dict create text [join $lines \n]\n measures $measures]
}

proc ::blankfill::deck::build {title body points} {
    set title [string trim $title]
    if {[string match "*\n*" $title] || $title eq ""} {
        error "deck title must be one non-empty line"
    }
    set control [control $points]

    # ngspice always takes the first line as the title
    if {![string match "\\**" $title]} {
        set title "* $title"
    }

    set text $title\n
    append text [string trim $body \n]\n
    append text [dict get $control text]
    append text .end\n
    return [dict create name [title_name $title] text $text measures [dict get $control measures]]
}

# Deck name from its title line
proc ::blankfill::deck::title_name {title} {
    return [string trim [regsub -all {[^A-Za-z0-9_.-]+} [string trimleft $title "* "] _] _]
}

# Fill a deck template whose POINTS line takes the point loop
proc ::blankfill::deck::compose {template values points} {
    set raw [template_text $template]
    set control [control $points]

    # check the template
    if {[llength [regexp -all -line -inline {^\$\{POINTS\}$} $raw]] != 1} {
        error "deck template $template must hold one \${POINTS} line"
    }
    if {![regexp {^\*\s*\S} $raw]} {
        error "deck template $template must begin with a title line starting with *"
    }
    if {![regexp {\n\.end\n$} $raw]} {
        error "deck template $template must end with .end"
    }

    # fill it
    if {[dict exists $values POINTS]} {
        error "template value POINTS is reserved for the point loop"
    }
    dict set values POINTS [string trimright [dict get $control text] \n]
    set text [fill $raw $values]
    set title [lindex [split $text \n] 0]
    return [dict create name [title_name $title] text $text measures [dict get $control measures]]
}
