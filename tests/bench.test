# device bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist devfit

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) bf-bench-[pid]]
} else {
    set scratch [file join /tmp bf-bench-[pid]]
}
file delete -force $scratch
::blankfill::pool::configure -build $scratch

set nfet [dict create model sky130_fd_pr__nfet_01v8 type n w 0.65e-6 l 0.15e-6 params {}]
set pfet [dict create model sky130_fd_pr__pfet_01v8_hvt type p w 1e-6 l 0.15e-6 params {}]

proc count_lines {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# Drain voltages of each transfer sweep, by source voltage
proc transfer_drains {biases} {
    set drains [dict create]
    set seen {}
    foreach bias $biases {
        lassign $bias point name gate source drain
        if {$name eq "id0" && $point ni $seen} {
            lappend seen $point
            dict lappend drains $source $drain
        }
    }
    return $drains
}

# DC bench

test bench-dc-1 {the transfer sweeps run at eight VDS values at each source voltage, less those capped onto VDD} -body {
    puts "checks: VDS 0.05 to 1.4 V and VDD above each VSB of 0, 0.3 and 0.6 V, so seven at 0.6 V where 2.0 V is capped at VDD"
    lassign [::blankfill::devfit::dc_deck $nfet tt 1.8 25] deck biases
    set drains [transfer_drains $biases]
    dict for {source list} $drains {
        puts "  VSB $source: [llength $list] sweeps, VD $list"
    }
    set text [dict get $deck text]
    puts "  [count_lines $text {^dc }] dc lines, [count_lines $text {^\.lib }] .lib line"
    list [dict get $drains 0.0] [dict get $drains 0.3] [dict get $drains 0.6] \
        [count_lines $text {^dc vg }] [count_lines $text {^dc vd }] [count_lines $text {^\.lib }] \
        [count_lines $text {^\s*(alterparam|reset)\M}]
} -result {{1.8 1.4 1.0 0.7 0.4 0.2 0.1 0.05} {1.8 1.7 1.3 1.0 0.7 0.5 0.4 0.35} {1.8 1.6 1.3 1.0 0.8 0.7 0.65} 23 6 1 0}

test bench-dc-2 {a VDS that the cap makes equal to VDD is dropped} -body {
    puts "checks: at VDD 1.7 V, VSB 0.3 + VDS 1.4 V lands on VDD and is dropped, at 1.71 V it stays"
    set counts {}
    foreach vdd {1.7 1.71} {
        lassign [::blankfill::devfit::dc_deck $nfet tt $vdd 25] deck biases
        set drains [dict get [transfer_drains $biases] 0.3]
        puts "  VDD $vdd: VD $drains"
        lappend counts [llength $drains]
    }
    set counts
} -result {7 8}

test bench-dc-3 {the pfet bench is the mirror image of the nfet bench} -body {
    puts "checks: equal nfet-form biases, card voltages mirrored about VDD in the deck"
    lassign [::blankfill::devfit::dc_deck $nfet tt 1.8 25] ndeck nbiases
    lassign [::blankfill::devfit::dc_deck $pfet tt 1.8 25] pdeck pbiases
    set lines [split [dict get $pdeck text] \n]
    set first [lsearch -exact $lines {echo "point 0"}]
    foreach line [lrange $lines 4 8] {
        puts "  $line"
    }
    puts "  [join [lrange $lines $first [expr {$first + 4}]] "\n  "]"
    list [expr {$nbiases eq $pbiases}] [lrange $lines 4 8] [lrange $lines [expr {$first + 1}] [expr {$first + 4}]] \
        [dict get $pdeck name] [count_lines [dict get $pdeck text] {^echo "point \d+"$}]
} -result {1 {{X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {vd d 0 0} {vg g 0 0} {vs s 0 0} {vb b 0 1.8}} {{alter vs dc = 1.8} {alter vd dc = 0} {dc vg 1.8 0 -0.05} {meas dc id0_0 FIND i(vd) AT=1.8}} dc_pfet_01v8_hvt_w1_l0.15 29}

# AC bench

test bench-ac-1 {the AC bench keeps its keys and biases, one let per point} -body {
    puts "checks: 19 gate voltages for each of Cgg, Cgs and Cgd, keys KIND_INDEX"
    lassign [::blankfill::devfit::ac_deck $pfet tt 1.8 25] deck biases
    set text [dict get $deck text]
    set names [lmap bias $biases {lindex $bias 0}]
    puts "  [llength $biases] points: [lindex $biases 0] ... [lindex $biases 19] ... [lindex $biases end]"
    list [llength $biases] [expr {$names eq [dict get $deck measures]}] \
        [lindex $biases 0] [lindex $biases 19] [lindex $biases end] \
        [count_lines $text {^let c\w+_\d+ = abs\(imag\(i\(vg\)\)\)/\(2\*pi\*1e6\)$}] \
        [count_lines $text {^ac lin 1 1e6 1e6$}] [count_lines $text {^\.lib }] \
        [count_lines $text {^\s*(alterparam|reset)\M}]
} -result {57 1 {cgg_0 cgg 0.0 0.0 0.0} {cgs_19 cgs 0.0 0.0 1.8} {cgd_56 cgd 1.8 0.0 1.8} 57 57 1 0}

test bench-ac-2 {each AC point sets its own drain, excitation and gate} -body {
    puts "checks: the commands of the first Cgd point of a pfet"
    lassign [::blankfill::devfit::ac_deck $pfet tt 1.8 25] deck biases
    set lines [split [dict get $deck text] \n]
    set first [lsearch -exact $lines {echo "point 38"}]
    lrange $lines [expr {$first + 1}] [expr {$first + 8}]
} -result {{alter vd dc = 0} {alter @vg[acmag] = 0} {alter @vs[acmag] = 0} {alter @vd[acmag] = 1} {alter vg dc = 1.8} {ac lin 1 1e6 1e6} {let cgd_38 = abs(imag(i(vg)))/(2*pi*1e6)} {echo "cgd_38 = $&cgd_38"}}

file delete -force $scratch
cleanupTests
