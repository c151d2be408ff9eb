source [file join [file dirname [file normalize [info script]]] common.tcl]
use util lm calibrate trust study

# one entry of a kept round, with every term
proc entry {i j error {spatial 0.1} {parameter 0.0} {bend 0.0} {largest 0.2} {jackknife 0.1}} {
    dict create i $i j $j error $error terms [dict create spatial_rms $spatial spatial_largest $largest \
        parameter $parameter bend $bend jackknife $jackknife spatial_bend [expr {$spatial * (1.0 + $bend)}]]
}

# one kept round at some number of calibration points
proc round {count args} {
    set used [lrange {{0 0} {0 2} {2 0} {2 2} {1 1} {0 1} {1 0} {1 2} {2 1}} 0 $count-1]
    dict create used $used entries $args
}

# one group edge of a 3 x 3 grid
proc edge {cell name args} {
    regexp {^sky130_fd_sc_(hd|hdll)__(\S+)$} $cell -> library pair
    dict create name $cell/$name cell $cell library $library pair $pair kit 9 snapshots $args run test
}

# needs

test needs-1 {a count takes the largest need over its group edges, in both orders} -body {
    set wide [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 2.0 0.5 0.1]]]
    set narrow [edge sky130_fd_sc_hdll__inv_8 A [round 5 [entry 1 0 1.0 0.4 0.1]]]
    list [blankfill::study::factors present [list $wide $narrow]] [blankfill::study::factors present [list $narrow $wide]]
} -result {{5 4.0} {5 4.0}}

test needs-2 {a need below 1 gives a factor of 1} -body {
    blankfill::study::factors present [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 1.0 2.0 0.1]]]]
} -result {5 1.0}

test needs-3 {an entry covered by its unscaled terms needs nothing} -body {
    set group [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 2.0 0.1 2.5] [entry 1 0 1.0 0.5 0.2]]]
    list [blankfill::study::factors present [list $group]] \
        [blankfill::study::factors bend [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 2.0 0.1 0.0 2.5]]]]]
} -result {{5 2.0} {5 1.0}}

test needs-6 {a floor variant needs nothing for errors within half a unit, and just past it does} -body {
    list [blankfill::study::factors present-floor [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 0.5 0.01]]]]] \
        [blankfill::study::factors present-floor [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 0.51 0.01]]]]]
} -result {{5 1.0} {5 51.0}}

test needs-4 {each calibration-point count gets its own factor} -body {
    blankfill::study::factors present [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 2.0 0.5]] [round 6 [entry 1 0 1.0 0.25]]]]
} -result {5 4.0 6 4.0}

test needs-5 {a scaled term of zero under an uncovered error needs an infinite factor} -body {
    blankfill::study::factors present [list [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 0.3 0.0]]]]
} -result {5 Inf}

# judgement

test judge-1 {calibration stops at the first round whose open estimates are all at most 0.5} -body {
    # at factor 1 the five-point round has an estimate of 0.6 open, the six-point round none above 0.5
    set group [edge sky130_fd_sc_hd__inv_8 A \
        [round 5 [entry 0 1 0.2 0.6] [entry 1 0 0.1 0.1]] \
        [round 6 [entry 1 0 0.3 0.4]] \
        [round 7 [entry 1 2 1.5 0.2]]]
    set figures [blankfill::study::judge present {5 1.0 6 1.0 7 1.0} [list $group]]
    list [dict get $figures median] [dict get $figures flagged] [dict get $figures silent] [format %.2f [dict get $figures largest]]
} -result {6 0 0 7.50}

test judge-2 {a flagged entry is no silent miss and an unflagged one over 1 unit is} -body {
    set group [edge sky130_fd_sc_hd__inv_8 A [round 5 [entry 0 1 1.2 1.1] [entry 1 0 1.01 0.9] [entry 1 2 0.99 0.9]]]
    set figures [blankfill::study::judge present {5 1.0} [list $group]]
    list [dict get $figures flagged] [dict get $figures silent] [dict get $figures above] [format %.4f [dict get $figures share]]
} -result {1 1 3 0.1111}

test judge-3 {a round without a factor fails} -body {
    blankfill::study::judge present {5 1.0} [list [edge sky130_fd_sc_hd__inv_8 A [round 6 [entry 0 1 0.1]]]]
} -returnCodes error -result {the factors of present have none for 6 calibration points, which sky130_fd_sc_hd__inv_8/A reached}

test judge-4 {the median calibration points of an even and an odd count of group edges} -body {
    # stops at 5, 6 and 7 points, then a fourth edge that runs to 8
    set edges {}
    foreach count {5 6 7 8} {
        set rounds {}
        foreach at {5 6 7 8} {
            lappend rounds [round $at [entry 0 1 0.1 [expr {$at >= $count ? 0.4 : 0.6}]]]
        }
        lappend edges [edge sky130_fd_sc_hd__inv_8 A$count {*}$rounds]
    }
    set factors {5 1.0 6 1.0 7 1.0 8 1.0}
    list [dict get [blankfill::study::judge present $factors $edges] median] \
        [dict get [blankfill::study::judge present $factors [lrange $edges 0 2]] median]
} -result {6.5 6}

# split

# a library whose worst need is some value at five points
proc library_edges {library need} {
    list [edge sky130_fd_sc_${library}__inv_8 A [round 5 [entry 0 1 [expr {0.1 * $need}] 0.1]]] \
        [edge sky130_fd_sc_${library}__nand3_1 A [round 5 [entry 0 1 0.05 0.1]]]
}

test split-1 {each direction is judged with the other library's factors, in both orders} -body {
    set out {}
    foreach {hd hdll} {10 2 2 10} {
        foreach order {0 1} {
            set groups [concat [library_edges hd $hd] [library_edges hdll $hdll]]
            if {$order} {
                set groups [lreverse $groups]
            }
            set directions [dict get [blankfill::study::library_split present $groups] directions]
            lappend out [format "%.2f %.2f" [dict get $directions hd-hdll largest] [dict get $directions hdll-hd largest]]
        }
    }
    set out
} -result {{0.20 5.00} {0.20 5.00} {5.00 0.20} {5.00 0.20}}

test split-2 {a pair is judged only with factors of the other pairs} -body {
    set groups [concat [library_edges hd 10] [library_edges hdll 2]]
    set pairs [dict get [blankfill::study::library_split present $groups] pairs]
    # inv_8 of both libraries is left out together, so the factor comes from nand3_1 alone
    list [format %.2f [dict get $pairs inv_8 largest]] [format %.2f [dict get $pairs nand3_1 largest]]
} -result {10.00 0.05}

test split-3 {one library alone can't be split} -body {
    blankfill::study::library_split present [library_edges hd 10]
} -returnCodes error -match glob -result {the split of present needs group edges of both libraries, got 2 of hd and 0 of hdll}

test split-4 {worst needs of 12 and 17, in both orders, give the same choice and factors} -body {
    set out {}
    foreach {hd hdll} {12 17 17 12} {
        set results [blankfill::study::compare [concat [library_edges hd $hd] [library_edges hdll $hdll]]]
        set chosen [lindex [blankfill::study::choose $results] 0]
        lappend out $chosen [format %.4f [dict get $results $chosen factors 5]]
    }
    set out
} -result {present 24.0833 present 24.0833}

# choice

# comparison results with given final shares and split silent misses
proc results {args} {
    set results [dict create]
    foreach {name share silent} $args {
        dict set results $name [dict create final [dict create share $share] \
            directions [dict create hd-hdll [dict create silent $silent] hdll-hd [dict create silent 0]]]
    }
    return $results
}

test choose-1 {the smaller flagged share wins, in both orders} -body {
    list [lindex [blankfill::study::choose [results present 0.30 0 jackknife 0.10 0]] 0] \
        [lindex [blankfill::study::choose [results jackknife 0.30 0 present 0.10 0]] 0] \
        [lindex [blankfill::study::choose [results jackknife 0.10 0 present 0.30 0]] 0]
} -result {jackknife present jackknife}

test choose-2 {one silent miss rules an estimator out whatever its share} -body {
    lindex [blankfill::study::choose [results present 0.30 0 jackknife 0.01 1]] 0
} -result present

test choose-3 {the simpler of two within 2 points of share wins, and just past 2 points does not} -body {
    list [lindex [blankfill::study::choose [results jackknife 0.10 0 present 0.119 0]] 0] \
        [lindex [blankfill::study::choose [results jackknife 0.10 0 present 0.121 0]] 0]
} -result {present jackknife}

test choose-4 {with a silent miss in every estimator nothing is chosen} -body {
    blankfill::study::choose [results present 0.30 2 jackknife 0.01 1]
} -returnCodes error -match glob -result {no estimator is free of silent misses*}

# stored data

set folder [file join [::tcltest::temporaryDirectory] study-data]

# write some coverage files into a fresh folder
proc stored {args} {
    file delete -force $::folder
    file mkdir $::folder
    foreach {name text} $args {
        ::blankfill::util::write_file [file join $::folder $name] $text
    }
}

set good [dict create cell sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 run "run of test" groups [list \
    [dict create name sky130_fd_sc_hd__inv_8/A-Y/negative/rise kit 9 missing 0 snapshots [list [round 5 [entry 0 1 0.2]]]]]]

test load-1 {a good file loads with its library and pair} -body {
    stored sky130_fd_sc_hd__inv_8.tcl $good
    set group [lindex [blankfill::study::load $folder] 0]
    list [dict get $group library] [dict get $group pair] [dict get $group run]
} -result {hd inv_8 {run of test}}

test load-2 {a missing folder fails} -body {
    blankfill::study::load [file join $folder nowhere]
} -returnCodes error -match glob -result {no coverage data in *nowhere: run `make coverage` first}

test load-3 {a garbled file fails} -body {
    stored sky130_fd_sc_hd__inv_8.tcl "cell sky130_fd_sc_hd__inv_8 corner"
    blankfill::study::load $folder
} -returnCodes error -match glob -result {coverage data *sky130_fd_sc_hd__inv_8.tcl is not a dict}

test load-4 {an entry without its measured error fails} -body {
    set broken $good
    dict set broken groups [list [dict create name sky130_fd_sc_hd__inv_8/A-Y/negative/rise kit 9 missing 0 \
        snapshots [list [dict create used {{0 0}} entries [list [dict remove [entry 0 1 0.2] error]]]]]]
    stored sky130_fd_sc_hd__inv_8.tcl $broken
    blankfill::study::load $folder
} -returnCodes error -match glob -result {*holds an entry of sky130_fd_sc_hd__inv_8/A-Y/negative/rise at 1 points without its error}

test load-5 {a garbled term fails} -body {
    set broken $good
    set garbled [entry 0 1 0.2]
    dict set garbled terms spatial_rms 0.1x
    dict set broken groups [list [dict create name x kit 9 missing 0 snapshots [list [round 5 $garbled]]]]
    stored sky130_fd_sc_hd__inv_8.tcl $broken
    blankfill::study::load $folder
} -returnCodes error -match glob -result {*spatial_rms term of x is not a number: '0.1x'}

test load-6 {a cell of neither library fails} -body {
    stored nokit.tcl [dict replace $good cell nokit_inv_8]
    blankfill::study::load $folder
} -returnCodes error -match glob -result {*names the cell 'nokit_inv_8', which belongs to neither hd nor hdll}

file delete -force $folder
cleanupTests
