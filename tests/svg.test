# SVG chart tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util svg

set folder [makeDirectory svg_charts]

# text of a written chart
proc chart {name} {
    ::blankfill::util::read_file [file join $::folder $name]
}

# heights of the bars, in the order written
proc heights {text} {
    lmap {whole height} [regexp -all -inline {<rect class="bar" [^>]*height="([^"]+)"} $text] {set height}
}

# count texts, in the order written
proc counts {text} {
    lmap {whole count} [regexp -all -inline {<text class="count"[^>]*>([^<]*)</text>} $text] {set count}
}

# position of the largest value
proc tallest {values} {
    set best 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > [lindex $values $best]} {
            set best $k
        }
    }
    return $best
}

# points of every polyline as {x y} pairs
proc polylines {text} {
    lmap {whole points} [regexp -all -inline {<polyline class="series"[^>]*points="([^"]*)"} $text] {
        lmap pair $points {split $pair ,}
    }
}

# outcome of a call that should fail, and whether it left its file
proc failure {name script} {
    set path [file join $::folder $name]
    file delete $path
    set code [catch {uplevel 1 $script} message]
    list $code $message [file exists $path]
}

# histograms

test svg-histogram-1 {one bar and one count text per bin, in bin order} -body {
    set path [blankfill::svg::histogram [file join $folder counts.svg] {Held-out errors} \
        [list {title hdll unit {tolerance units} bins {{0-1 0} {1-2 3} {2-3 1} {3-4 7}}}]]
    set text [chart counts.svg]
    list [file tail $path] [llength [heights $text]] [counts $text] [lindex [heights $text] 0]
} -result {counts.svg 4 {0 3 1 7} 0.00}

test svg-histogram-2 {the tallest bar belongs to the largest count, in two orders of the same counts} -body {
    set found {}
    foreach bins {{{a 0} {b 3} {c 1} {d 7}} {{a 7} {b 1} {c 3} {d 0}}} {
        blankfill::svg::histogram [file join $folder order.svg] Order [list [dict create title x unit y bins $bins]]
        set heights [heights [chart order.svg]]
        puts "    bar heights [join $heights {, }]"
        lappend found [tallest $heights]
    }
    return $found
} -result {3 0}

test svg-histogram-3 {two panels give two sets of bars} -body {
    blankfill::svg::histogram [file join $folder panels.svg] {hdll against hd} [list \
        {title sky130_fd_sc_hdll__inv_8 unit {tolerance units} bins {{0-1 4} {1-2 2} {2-3 0}}} \
        {title sky130_fd_sc_hd__inv_8 unit {tolerance units} bins {{0-1 5} {1-2 1}}}]
    set text [chart panels.svg]
    list [llength [heights $text]] [counts $text] [regexp -all {>sky130_fd_sc_hd(ll)?__inv_8</text>} $text]
} -result {5 {4 2 0 5 1} 2}

test svg-histogram-4 {a panel of zero counts is drawn with bars of no height} -body {
    blankfill::svg::histogram [file join $folder zeros.svg] Zeros [list {title none unit x bins {{a 0} {b 0} {c 00}}}]
    set text [chart zeros.svg]
    list [heights $text] [counts $text]
} -result {{0.00 0.00 0.00} {0 0 0}}

test svg-histogram-5 {an empty panel list fails and writes no file} -body {
    failure empty.svg {blankfill::svg::histogram [file join $folder empty.svg] Empty {}}
} -result {1 {histogram 'Empty' has no panels} 0}

test svg-histogram-6 {a panel without bins fails, whether the key is missing or the list is empty} -body {
    list [failure bare.svg {blankfill::svg::histogram [file join $folder bare.svg] Bare {{title hdll unit x}}}] \
        [failure bare.svg {blankfill::svg::histogram [file join $folder bare.svg] Bare {{title hdll unit x bins {}}}}] \
        [failure bare.svg {blankfill::svg::histogram [file join $folder bare.svg] Bare {{title hd bins {{a 1}}} {unit x bins {}}}}]
} -result {{1 {histogram panel 'hdll' has no bins} 0} {1 {histogram panel 'hdll' has no bins} 0} {1 {histogram panel '2' has no bins} 0}}

test svg-histogram-7 {a garbled bin fails with what is wrong and writes no file} -body {
    lmap bin {{a b c} {a x} {a -1} {a 2.5} {{}}} {
        failure garbled.svg {
            blankfill::svg::histogram [file join $folder garbled.svg] Garbled [list [dict create title hd bins [list {b 2} $bin]]]
        }
    }
} -result {{1 {bin 'a b c' of histogram panel 'hd' is not a {label count} pair} 0} {1 {count 'x' of bin 'a' in histogram panel 'hd' is not a non-negative integer} 0} {1 {count '-1' of bin 'a' in histogram panel 'hd' is not a non-negative integer} 0} {1 {count '2.5' of bin 'a' in histogram panel 'hd' is not a non-negative integer} 0} {1 {bin '{}' of histogram panel 'hd' is not a {label count} pair} 0}}

test svg-histogram-8 {a failing panel after a good one still writes no file} -body {
    failure late.svg {
        blankfill::svg::histogram [file join $folder late.svg] Late {{title hd bins {{a 1}}} {title hdll bins {{a 1} {b x}}}}
    }
} -result {1 {count 'x' of bin 'b' in histogram panel 'hdll' is not a non-negative integer} 0}

# line charts

set twins {
    {name hdll colour #d62728 dash 0 points {{0.5 21.0} {5 48.5} {50 310.2}}}
    {name hd colour #1f77b4 dash 1 points {{0.5 19.4} {5 44.0} {50 297.9}}}
}
set kit {{name {kit grid} colour black shape square points {{1 25} {10 70} {20 120} {40 260}}}}

test svg-lines-1 {two series and one mark set give two polylines and one mark per marked point} -body {
    set path [blankfill::svg::lines [file join $folder delay.svg] {inv_8 delay} {load (fF)} {delay (ps)} $twins $kit]
    set text [chart delay.svg]
    list [file tail $path] [llength [polylines $text]] [regexp -all {class="mark"} $text] \
        [regexp -all {stroke-dasharray} $text] [regexp -all {<text class="legend"} $text]
} -result {delay.svg 2 4 2 3}

test svg-lines-2 {increasing loads map to increasing x on a log axis, a decade apart by equal steps} -body {
    blankfill::svg::lines [file join $folder loads.svg] Loads {load (fF)} {delay (ps)} $twins
    set xs [lmap point [lindex [polylines [chart loads.svg]] 0] {lindex $point 0}]
    puts "    x of 0.5, 5 and 50 fF: [join $xs {, }]"
    list [expr {[lindex $xs 0] < [lindex $xs 1] && [lindex $xs 1] < [lindex $xs 2]}] \
        [expr {abs(([lindex $xs 1] - [lindex $xs 0]) - ([lindex $xs 2] - [lindex $xs 1])) <= 0.02}]
} -result {1 1}

test svg-lines-3 {a larger y maps to a smaller SVG y, in both orders of two values} -body {
    set found {}
    foreach points {{{1 -3.5} {10 12.0}} {{1 12.0} {10 -3.5}}} {
        blankfill::svg::lines [file join $folder rise.svg] Rise {load (fF)} {slew (ps)} [list [dict create name a points $points]]
        lassign [lindex [polylines [chart rise.svg]] 0] first second
        lappend found [expr {[lindex $first 1] > [lindex $second 1]}]
    }
    return $found
} -result {1 0}

test svg-lines-4 {a linear x axis takes zero and negative x} -body {
    blankfill::svg::lines [file join $folder linear.svg] Linear x y {{name a points {{-2 1} {0 2} {3 3}}}} {} 0
    llength [lindex [polylines [chart linear.svg]] 0]
} -result 3

test svg-lines-5 {a chart written twice is the same text} -body {
    blankfill::svg::lines [file join $folder once.svg] Twice {load (fF)} {delay (ps)} $twins $kit
    blankfill::svg::lines [file join $folder again.svg] Twice {load (fF)} {delay (ps)} $twins $kit
    expr {[chart once.svg] eq [chart again.svg]}
} -result 1

test svg-lines-6 {an x that is not positive on a log axis fails} -body {
    list [failure zero.svg {blankfill::svg::lines [file join $folder zero.svg] Zero x y {{name a points {{0 1} {1 2}}}}}] \
        [failure zero.svg {blankfill::svg::lines [file join $folder zero.svg] Zero x y {{name a points {{1 1}}}} {{name m points {{-1 2}}}}}]
} -result {{1 {point '0 1' of series 'a' has an x of 0, which a logarithmic axis cannot show} 0} {1 {point '-1 2' of mark set 'm' has an x of -1, which a logarithmic axis cannot show} 0}}

test svg-lines-7 {a garbled point fails} -body {
    lmap point {{1} {1 2 3} {a 2} {1 Inf}} {
        failure point.svg {blankfill::svg::lines [file join $folder point.svg] Point x y [list [dict create name a points [list {1 1} $point]]]}
    }
} -result {{1 {point '1' of series 'a' is not two numbers} 0} {1 {point '1 2 3' of series 'a' is not two numbers} 0} {1 {point 'a 2' of series 'a' is not two numbers} 0} {1 {point '1 Inf' of series 'a' is not two numbers} 0}}

test svg-lines-8 {no series, a series or mark set without points and an unknown shape fail} -body {
    list [failure none.svg {blankfill::svg::lines [file join $folder none.svg] None x y {}}] \
        [failure none.svg {blankfill::svg::lines [file join $folder none.svg] None x y {{name a points {}}}}] \
        [failure none.svg {blankfill::svg::lines [file join $folder none.svg] None x y {{name a points {{1 1}}}} {{name m}}}] \
        [failure none.svg {blankfill::svg::lines [file join $folder none.svg] None x y {{name a points {{1 1}}}} {{name m shape star points {{1 1}}}}}]
} -result {{1 {line chart 'None' has no series} 0} {1 {series 'a' has no points} 0} {1 {mark set 'm' has no points} 0} {1 {mark set 'm' has the shape 'star', which is neither circle nor square} 0}}

# escaping

test svg-escape-1 {XML special characters in titles and names are escaped} -body {
    blankfill::svg::histogram [file join $folder escaped.svg] {delay <hd & "hdll">} {{title {a<b} bins {{x>1 2}}}}
    blankfill::svg::lines [file join $folder escaped-lines.svg] {slew <hd & "hdll">} x y {{name {a&b} points {{1 1} {2 2}}}}
    set histogram [chart escaped.svg]
    set lines [chart escaped-lines.svg]
    list [string match {*>delay &lt;hd &amp; &quot;hdll&quot;&gt;</text>*} $histogram] \
        [string match {*>a&lt;b</text>*} $histogram] [string match {*>x&gt;1</text>*} $histogram] \
        [string match {*>slew &lt;hd &amp; &quot;hdll&quot;&gt;</text>*} $lines] [string match {*>a&amp;b</text>*} $lines] \
        [regexp {<hd|& } $histogram$lines]
} -result {1 1 1 1 1 0}

removeDirectory svg_charts
cleanupTests
