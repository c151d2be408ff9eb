# SVG charts

namespace eval ::blankfill::svg {
    # colours of series without their own
    variable palette {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b}

    # label font size in px, and the width taken per character
    variable font 11
    variable character 6.5
}

# Histogram of binned counts, one panel under the other
# Each panel is {title unit bins}, with every bin {label count}.
proc ::blankfill::svg::histogram {path title panels} {
    variable font
    variable character

    # check every panel before anything is drawn
    if {![llength $panels]} {
        error "histogram '$title' has no panels"
    }
    set checked {}
    set number 0
    foreach panel $panels {
        incr number
        lappend checked [Panel $panel $number]
    }

    # size the canvas for the panel with the most bins
    set left 60
    set right 20
    set plot 560
    foreach panel $checked {
        set plot [expr {max($plot, 16 * [llength [dict get $panel bins]])}]
    }
    set width [expr {$left + $plot + $right}]

    set body {}
    set top 40
    foreach panel $checked {
        set bins [dict get $panel bins]
        set count [llength $bins]
        set slot [expr {double($plot) / $count}]

        # turn the labels once they would run into each other
        set longest 0
        foreach bin $bins {
            set longest [expr {max($longest, [string length [lindex $bin 0]])}]
        }
        set span [expr {$longest * $character}]
        if {$span <= $slot - 4} {
            set angle 0
            set drop [expr {$font + 4}]
        } elseif {$slot >= 17} {
            set angle -45
            set drop [expr {$span * 0.71 + $font}]
        } else {
            set angle -90
            set drop [expr {$span + 6}]
        }

        # draw the panel title
        set height 200
        set base [expr {$top + 30 + $height}]
        lappend body [Text [expr {$left + $plot / 2.0}] [expr {$top + 16}] [dict get $panel title] title middle 13]

        # draw the count axis
        set largest 0
        foreach bin $bins {
            set largest [expr {max($largest, [lindex $bin 1])}]
        }
        set ticks [Ticks 0 [expr {max($largest, 1)}] 1]
        set ceiling [lindex $ticks end]
        foreach tick $ticks {
            set y [expr {$base - $tick * $height / double($ceiling)}]
            lappend body [Line $left $y [expr {$left + $plot}] $y grid #dddddd]
            lappend body [Text [expr {$left - 6}] [expr {$y + 4}] [Label $tick $ticks] tick end]
        }
        lappend body [Line $left $base [expr {$left + $plot}] $base axis black]
        lappend body [Line $left $base $left [expr {$base - $height}] axis black]
        lappend body [Rotated 16 [expr {$base - $height / 2.0}] count axis-label middle -90]

        # draw bars, counts and labels
        set k 0
        foreach bin $bins {
            lassign $bin label value
            set bar [expr {$value * $height / double($ceiling)}]
            set x [expr {$left + $k * $slot + 0.1 * $slot}]
            set middle [expr {$left + ($k + 0.5) * $slot}]
            lappend body "<rect class=\"bar\" x=\"[Number $x]\" y=\"[Number [expr {$base - $bar}]]\"\
                width=\"[Number [expr {0.8 * $slot}]]\" height=\"[Number $bar]\" fill=\"#4878a8\"/>"
            lappend body [Text $middle [expr {$base - $bar - 4}] $value count middle]
            if {$angle == 0} {
                lappend body [Text $middle [expr {$base + $font + 4}] $label label middle]
            } else {
                lappend body [Rotated [expr {$middle + 4}] [expr {$base + 8}] $label label end $angle]
            }
            incr k
        }

        # write the unit under the labels
        set below [expr {$base + $drop + 18}]
        lappend body [Text [expr {$left + $plot / 2.0}] $below [dict get $panel unit] axis-label middle]
        set top [expr {$below + 20}]
    }

    set header [Text [expr {$width / 2.0}] 24 $title title middle 15]
    ::blankfill::util::write_file $path [Document $width [expr {$top + 10}] [linsert $body 0 $header]]
    return $path
}

# Checked panel with its bins as {label count}
proc ::blankfill::svg::Panel {panel number} {
    if {[catch {dict size $panel}]} {
        error "histogram panel $number is not a dict: '$panel'"
    }
    set title [expr {[dict exists $panel title] ? [dict get $panel title] : ""}]
    set unit [expr {[dict exists $panel unit] ? [dict get $panel unit] : ""}]
    set name [expr {$title eq "" ? $number : $title}]
    if {![dict exists $panel bins] || ![llength [dict get $panel bins]]} {
        error "histogram panel '$name' has no bins"
    }
    set bins {}
    foreach bin [dict get $panel bins] {
        if {[catch {llength $bin} length] || $length != 2} {
            error "bin '$bin' of histogram panel '$name' is not a {label count} pair"
        }
        lassign $bin label value

        # Take the count as decimal digits and drop its leading zeros, because expr
        # reads a leading zero as octal.
        if {![regexp {^[0-9]+$} $value]} {
            error "count '$value' of bin '$label' in histogram panel '$name' is not a non-negative integer"
        }
        set value [string trimleft $value 0]
        lappend bins [list $label [expr {$value eq "" ? 0 : $value}]]
    }
    dict create title $title unit $unit bins $bins
}

# Line chart of series over a load, with marked points
# Each series is {name colour dash points} and each mark set {name colour shape points},
# with every point {x y}.
proc ::blankfill::svg::lines {path title xlabel ylabel series {marks {}} {xlog 1}} {
    variable palette
    variable character

    # check every series and mark set
    if {![string is boolean -strict $xlog]} {
        error "xlog of line chart '$title' is '$xlog', not a boolean"
    }
    if {![llength $series]} {
        error "line chart '$title' has no series"
    }
    set checked {}
    set number 0
    foreach item $series {
        set line [Set $item series [expr {[llength $checked] + 1}] $xlog]
        set dash [expr {[dict exists $item dash] ? [dict get $item dash] : 0}]
        if {![string is boolean -strict $dash]} {
            error "dash of series '[dict get $line name]' is '$dash', not 0 or 1"
        }
        if {![dict exists $item colour]} {
            dict set line colour [lindex $palette [expr {$number % [llength $palette]}]]
        }
        dict set line dash [expr {$dash ? 1 : 0}]
        lappend checked $line
        incr number
    }
    set marked {}
    foreach item $marks {
        set marking [Set $item {mark set} [expr {[llength $marked] + 1}] $xlog]
        set shape [expr {[dict exists $item shape] ? [dict get $item shape] : "circle"}]
        if {$shape ni {circle square}} {
            error "mark set '[dict get $marking name]' has the shape '$shape', which is neither circle nor square"
        }
        if {![dict exists $item colour]} {
            dict set marking colour [lindex $palette [expr {$number % [llength $palette]}]]
        }
        dict set marking shape $shape
        lappend marked $marking
        incr number
    }

    # find the range of every point
    set xs {}
    set ys {}
    foreach item [concat $checked $marked] {
        foreach point [dict get $item points] {
            lassign $point x y
            lappend xs [expr {$xlog ? log10($x) : $x}]
            lappend ys $y
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    if {$xlog} {
        set low [expr {int(floor([lindex $xs 0] + 1e-9))}]
        set high [expr {int(ceil([lindex $xs end] - 1e-9))}]
        if {$high <= $low} {
            incr high
        }
        set xticks {}
        set stride [expr {int(ceil(($high - $low + 1) / 7.0))}]
        for {set decade $low} {$decade <= $high} {incr decade $stride} {
            lappend xticks $decade
        }
        set xlow $low
        set xhigh $high
    } else {
        lassign [Spread [lindex $xs 0] [lindex $xs end]] xlow xhigh
        set xticks [Ticks $xlow $xhigh]
        set xlow [lindex $xticks 0]
        set xhigh [lindex $xticks end]
    }
    set yticks [Ticks {*}[Spread [lindex $ys 0] [lindex $ys end]]]
    set ylow [lindex $yticks 0]
    set yhigh [lindex $yticks end]

    # place the plot area, with the legend to its right
    set left 70
    set top 44
    set plot 480
    set height 300
    set longest 0
    foreach item [concat $checked $marked] {
        set longest [expr {max($longest, [string length [dict get $item name]])}]
    }
    set width [expr {$left + $plot + 60 + int($longest * $character)}]
    set base [expr {$top + $height}]
    set scale [list $left $plot $xlow $xhigh $base $height $ylow $yhigh $xlog]

    # draw the grid and tick labels
    set body {}
    foreach tick $xticks {
        set x [expr {$left + ($tick - $xlow) * $plot / double($xhigh - $xlow)}]
        lappend body [Line $x $top $x $base grid #dddddd]
        set text [expr {$xlog ? [Decade $tick] : [Label $tick $xticks]}]
        lappend body [Text $x [expr {$base + 16}] $text tick middle]
    }
    foreach tick $yticks {
        set y [expr {$base - ($tick - $ylow) * $height / double($yhigh - $ylow)}]
        lappend body [Line $left $y [expr {$left + $plot}] $y grid #dddddd]
        lappend body [Text [expr {$left - 6}] [expr {$y + 4}] [Label $tick $yticks] tick end]
    }

    # draw the axes and their labels
    lappend body [Line $left $base [expr {$left + $plot}] $base axis black]
    lappend body [Line $left $base $left $top axis black]
    lappend body [Text [expr {$left + $plot / 2.0}] [expr {$base + 40}] $xlabel axis-label middle]
    lappend body [Rotated 18 [expr {$top + $height / 2.0}] $ylabel axis-label middle -90]
    lappend body [Text [expr {$width / 2.0}] 24 $title title middle 15]

    # draw the series and marks
    foreach line $checked {
        set coordinates {}
        foreach point [dict get $line points] {
            lassign [Place $scale {*}$point] x y
            lappend coordinates "[Number $x],[Number $y]"
        }
        set dash [expr {[dict get $line dash] ? " stroke-dasharray=\"6 4\"" : ""}]
        lappend body "<polyline class=\"series\" fill=\"none\" stroke=\"[Escape [dict get $line colour]]\"\
            stroke-width=\"2\"$dash points=\"[join $coordinates]\"/>"
    }
    foreach marking $marked {
        foreach point [dict get $marking points] {
            lassign [Place $scale {*}$point] x y
            lappend body [Shape mark [dict get $marking shape] $x $y [dict get $marking colour]]
        }
    }

    # draw the legend, one row per series and mark set
    set x [expr {$left + $plot + 16}]
    set y [expr {$top + 10}]
    foreach line $checked {
        set dash [expr {[dict get $line dash] ? " stroke-dasharray=\"6 4\"" : ""}]
        lappend body "<line class=\"legend\" x1=\"[Number $x]\" y1=\"[Number $y]\" x2=\"[Number [expr {$x + 24}]]\"\
            y2=\"[Number $y]\" stroke=\"[Escape [dict get $line colour]]\" stroke-width=\"2\"$dash/>"
        lappend body [Text [expr {$x + 30}] [expr {$y + 4}] [dict get $line name] legend start]
        set y [expr {$y + 18}]
    }
    foreach marking $marked {
        lappend body [Shape legend [dict get $marking shape] [expr {$x + 12}] $y [dict get $marking colour]]
        lappend body [Text [expr {$x + 30}] [expr {$y + 4}] [dict get $marking name] legend start]
        set y [expr {$y + 18}]
    }

    ::blankfill::util::write_file $path [Document $width [expr {$base + 60}] $body]
    return $path
}

# Checked series or mark set with its name and points
proc ::blankfill::svg::Set {item kind position xlog} {
    if {[catch {dict size $item}]} {
        error "$kind $position is not a dict: '$item'"
    }
    set name [expr {[dict exists $item name] ? [dict get $item name] : $position}]
    if {![dict exists $item points] || ![llength [dict get $item points]]} {
        error "$kind '$name' has no points"
    }
    foreach point [dict get $item points] {
        if {[catch {llength $point} length] || $length != 2 || ![Finite [lindex $point 0]] || ![Finite [lindex $point 1]]} {
            error "point '$point' of $kind '$name' is not two numbers"
        }
        if {$xlog && [lindex $point 0] <= 0} {
            error "point '$point' of $kind '$name' has an x of [lindex $point 0], which a logarithmic axis cannot show"
        }
    }
    set checked [dict create name $name points [dict get $item points]]
    if {[dict exists $item colour]} {
        dict set checked colour [dict get $item colour]
    }
    return $checked
}

# Whether a value is a finite number
proc ::blankfill::svg::Finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Canvas position of a point
proc ::blankfill::svg::Place {scale x y} {
    lassign $scale left plot xlow xhigh base height ylow yhigh xlog
    if {$xlog} {
        set x [expr {log10($x)}]
    }
    list [expr {$left + ($x - $xlow) * $plot / double($xhigh - $xlow)}] \
        [expr {$base - ($y - $ylow) * $height / double($yhigh - $ylow)}]
}

# Widen a range that is a single value
proc ::blankfill::svg::Spread {low high} {
    if {$high > $low} {
        return [list $low $high]
    }
    set margin [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
    list [expr {$low - $margin}] [expr {$high + $margin}]
}

# Round tick values that cover a range, 4 to 6 of them
# Steps of 1, 2, 2.5 and 5 times a power of ten are tried from small to large, and the
# first that needs at most 6 ticks is taken. No step grows more than twice on the next,
# so at least 4 remain. Whole steps only can leave fewer on a short count axis.
proc ::blankfill::svg::Ticks {low high {whole 0}} {
    set power [expr {10.0 ** (floor(log10($high - $low)) - 2)}]
    while 1 {
        foreach factor {1 2 2.5 5} {
            set step [expr {$factor * $power}]
            if {$whole && ($step < 1 || $step != round($step))} {
                continue
            }
            set first [expr {int(floor($low / $step + 1e-9))}]
            set last [expr {int(ceil($high / $step - 1e-9))}]
            if {$last - $first + 1 <= 6} {
                set ticks {}
                for {set k $first} {$k <= $last} {incr k} {
                    lappend ticks [expr {$k * $step}]
                }
                return $ticks
            }
        }
        set power [expr {$power * 10}]
    }
}

# Tick value with as many decimals as its step needs
proc ::blankfill::svg::Label {value ticks} {
    set step [expr {abs([lindex $ticks 1] - [lindex $ticks 0])}]
    set power [expr {int(floor(log10($step) + 1e-9))}]
    set mantissa [expr {$step / 10.0 ** $power}]
    set decimals [expr {max(0, -$power + (abs($mantissa - round($mantissa)) > 1e-6))}]
    if {$decimals > 6} {
        return [Clean [format %.4g $value]]
    }
    Clean [format %.*f $decimals $value]
}

# Value of a decade on a logarithmic axis
proc ::blankfill::svg::Decade {power} {
    format %.*f [expr {max(0, -$power)}] [expr {10.0 ** $power}]
}

# Coordinate with two decimals
proc ::blankfill::svg::Number {value} {
    Clean [format %.2f $value]
}

# Write a negative zero as zero
proc ::blankfill::svg::Clean {text} {
    if {[regexp {^-0(\.0*)?$} $text]} {
        return [string range $text 1 end]
    }
    return $text
}

# Text with XML special characters replaced
proc ::blankfill::svg::Escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# Elements

proc ::blankfill::svg::Text {x y text class anchor {size {}}} {
    set sized [expr {$size eq "" ? "" : " font-size=\"$size\""}]
    return "<text class=\"$class\" x=\"[Number $x]\" y=\"[Number $y]\" text-anchor=\"$anchor\"$sized>[Escape $text]</text>"
}

proc ::blankfill::svg::Rotated {x y text class anchor angle} {
    set x [Number $x]
    set y [Number $y]
    return "<text class=\"$class\" x=\"$x\" y=\"$y\" text-anchor=\"$anchor\" transform=\"rotate($angle $x $y)\">[Escape $text]</text>"
}

proc ::blankfill::svg::Line {x1 y1 x2 y2 class colour} {
    return "<line class=\"$class\" x1=\"[Number $x1]\" y1=\"[Number $y1]\" x2=\"[Number $x2]\" y2=\"[Number $y2]\" stroke=\"$colour\"/>"
}

proc ::blankfill::svg::Shape {class shape x y colour} {
    set colour [Escape $colour]
    if {$shape eq "circle"} {
        return "<circle class=\"$class\" cx=\"[Number $x]\" cy=\"[Number $y]\" r=\"4\" fill=\"$colour\"/>"
    }
    return "<rect class=\"$class\" x=\"[Number [expr {$x - 4}]]\" y=\"[Number [expr {$y - 4}]]\" width=\"8\" height=\"8\" fill=\"$colour\"/>"
}

# Whole document on a white ground
proc ::blankfill::svg::Document {width height body} {
    variable font
    set width [Number $width]
    set height [Number $height]
    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\"\
        font-family=\"sans-serif\" font-size=\"$font\">"]
    lappend lines "<rect class=\"ground\" x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines {*}$body "</svg>"
    return [join $lines \n]\n
}
