# device bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm devfit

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

proc read_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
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

# Gate-charge bench of a 10 fF capacitor from gate to source
# The capacitor needs no models, so the model line is a comment.
proc capacitor_bench {} {
    return [::blankfill::devfit::qg_bench cgs_10f ideal "* an ideal capacitor loads no models" \
        "cgs g s 10f" n 1.8 25]
}

# Error message of a bench_values call, or ok
proc values_error {geometry result keys} {
    if {[catch {::blankfill::devfit::bench_values $geometry $result $keys} message]} {
        return $message
    }
    return ok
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
    puts "checks: 19 gate voltages for each of Cgg, Cgs and Cgd and 18 drain reverse biases for Cbd, keys KIND_INDEX"
    lassign [::blankfill::devfit::ac_deck $pfet tt 1.8 25] deck biases
    set text [dict get $deck text]
    set names [lmap bias $biases {lindex $bias 0}]
    puts "  [llength $biases] points: [lindex $biases 0] ... [lindex $biases 19] ... [lindex $biases 56] [lindex $biases 57] ... [lindex $biases end]"
    list [llength $biases] [expr {$names eq [dict get $deck measures]}] \
        [lindex $biases 0] [lindex $biases 19] [lindex $biases 56] [lindex $biases 57] [lindex $biases end] \
        [count_lines $text {^let c[gs]\w*_\d+ = abs\(imag\(i\(vg\)\)\)/\(2\*pi\*1e6\)$}] \
        [count_lines $text {^let cbd_\d+ = abs\(imag\(i\(vb\)\)\)/\(2\*pi\*1e6\)$}] \
        [count_lines $text {^ac lin 1 1e6 1e6$}] [count_lines $text {^\.lib }] \
        [count_lines $text {^\s*(alterparam|reset)\M}]
} -result {75 1 {cgg_0 cgg 0.0 0.0 0.0} {cgs_19 cgs 0.0 0.0 1.8} {cgd_56 cgd 1.8 0.0 1.8} {cbd_57 cbd 0.0 0.0 0.05} {cbd_74 cbd 0.0 0.0 1.75} 57 18 75 1 0}

test bench-ac-3 {each drain-to-bulk point of a pfet sets the drain below the well by its reverse bias, the gate off, and excites the drain alone} -body {
    lassign [::blankfill::devfit::ac_deck $pfet tt 1.8 25] deck biases
    set lines [split [dict get $deck text] \n]
    set first [lsearch -exact $lines {echo "point 74"}]
    lrange $lines [expr {$first + 1}] [expr {$first + 7}]
} -result {{alter vd dc = 0.05} {alter @vg[acmag] = 0} {alter @vs[acmag] = 0} {alter @vd[acmag] = 1} {alter vg dc = 1.8} {ac lin 1 1e6 1e6} {let cbd_74 = abs(imag(i(vb)))/(2*pi*1e6)}}

test bench-ac-2 {each AC point sets its own drain, excitation and gate} -body {
    puts "checks: the commands of the first Cgd point of a pfet"
    lassign [::blankfill::devfit::ac_deck $pfet tt 1.8 25] deck biases
    set lines [split [dict get $deck text] \n]
    set first [lsearch -exact $lines {echo "point 38"}]
    lrange $lines [expr {$first + 1}] [expr {$first + 8}]
} -result {{alter vd dc = 0} {alter @vg[acmag] = 0} {alter @vs[acmag] = 0} {alter @vd[acmag] = 1} {alter vg dc = 1.8} {ac lin 1 1e6 1e6} {let cgd_38 = abs(imag(i(vg)))/(2*pi*1e6)} {echo "cgd_38 = $&cgd_38"}}

# Gate-charge bench

test bench-qg-1 {gate-charge records name every measurement with its card voltages} -body {
    puts "checks: four points of nine measurements, keys as the pool returns them, nfet and pfet polarity"
    set summary {}
    foreach geometry [list $nfet $pfet] {
        lassign [::blankfill::devfit::qg_deck $geometry tt 1.8 25] deck records
        set keys [lmap record $records {dict get $record key}]
        set byKey [dict create]
        foreach record $records {
            dict set byKey [dict get $record key] $record
        }
        set times [lmap record [lrange $records 0 8] {format %.4g [expr {[dict get $record time] * 1e12}]}]
        puts "  [dict get $deck name]: [llength $records] records, times in ps $times"
        foreach key {q4_0 q8_0 q9_1 q8_2 q8_3} {
            puts "    $key start [dict get $byKey $key start] end [dict get $byKey $key end]"
            lappend summary [dict get $byKey $key start] [dict get $byKey $key end]
        }
        lappend summary [expr {$keys eq [dict get $deck measures]}] $times \
            [count_lines [dict get $deck text] {^tran }] [count_lines [dict get $deck text] {^\.lib }]
    }
    set summary
} -result [list \
    {0.0 0.0 1.8 0.0} {0.9 0.0 0.9 0.0} {0.0 0.0 1.8 0.0} {1.8 0.0 0.0 0.0} \
    {1.8 0.0 0.0 0.0} {0.0 0.0 1.8 0.0} {0.0 0.0 0.0 0.0} {1.8 0.0 0.0 0.0} \
    {0.0 0.0 1.8 0.0} {1.8 0.0 1.8 0.0} \
    1 {175 300 425 550 675 800 925 1050 1300} 4 1 \
    {1.8 1.8 0.0 1.8} {0.9 1.8 0.9 1.8} {1.8 1.8 0.0 1.8} {0.0 1.8 1.8 1.8} \
    {0.0 1.8 1.8 1.8} {1.8 1.8 0.0 1.8} {1.8 1.8 1.8 1.8} {0.0 1.8 1.8 1.8} \
    {1.8 1.8 0.0 1.8} {0.0 1.8 0.0 1.8} \
    1 {175 300 425 550 675 800 925 1050 1300} 4 1]

test bench-qg-2 {the gate-charge bench writes the DC bench's card and rails} -body {
    puts "checks: the pfet card with nf = 1, source and bulk at VDD, both ramps of the first point"
    lassign [::blankfill::devfit::qg_deck $pfet tt 1.8 25] deck records
    lassign [::blankfill::devfit::dc_deck $pfet tt 1.8 25] dc biases
    set lines [split [dict get $deck text] \n]
    set card [lindex [split [dict get $dc text] \n] 4]
    puts "  [join [lrange $lines 4 13] "\n  "]"
    list [expr {[lindex $lines 4] eq $card}] [lrange $lines 5 8] [lrange $lines 11 13]
} -result {1 {{vg g 0 pwl(0 1.8 1 1.8)} {vd d 0 pwl(0 1.8 1 1.8)} {vs s 0 1.8} {vb b 0 1.8}} {{alter @vg[pwl] = [ 0 1.8 5.000000e-11 1.8 1.050000e-09 0 1.300000e-09 0 ]} {alter @vd[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 1.8 1.300000e-09 1.8 ]} {tran 1.0000e-12 1.300000e-09 0 2.5000e-12}}}

test bench-qg-3 {the template still writes the committed capacitor deck} -body {
    puts "checks: tests/cases/gate_charge_cgs_10f.sp equals decks/gate_charge.sp filled for the capacitor"
    lassign [capacitor_bench] deck records
    set committed [read_case gate_charge_cgs_10f.sp]
    if {$committed ne [dict get $deck text]} {
        puts "  differs from the template's text"
    }
    expr {$committed eq [dict get $deck text]}
} -result 1

test bench-qg-4 {a 10 fF capacitor takes 18 fC on a rail-to-rail gate ramp} -body {
    puts "checks: the committed deck in ngspice, every value within 0.5 % of 10 fF times the change of VGS"
    # 10 fF x 1.8 V = 18 fC, and the value is minus the charge into the gate
    set expected -18e-15
    lassign [capacitor_bench] deck records
    set result [::blankfill::pool::run_one [dict replace $deck text [read_case gate_charge_cgs_10f.sp]]]
    set values [dict get $result values]
    set ramp [dict get $values q8_2]
    puts "  [dict get $result status] [dict get $result error], gate ramp at drain 0: [format %.5g $ramp] C"

    set worst 0.0
    foreach record $records {
        lassign [dict get $record start] vg0 vs0
        lassign [dict get $record end] vg1 vs1
        set charge [expr {-10e-15 * (($vg1 - $vs1) - ($vg0 - $vs0))}]
        set error [expr {abs([dict get $values [dict get $record key]] - $charge) / abs($charge)}]
        set worst [expr {max($worst, $error)}]
    }
    puts [format "  worst error over %d records %.3f %%" [llength $records] [expr {100 * $worst}]]
    list [dict get $result status] [expr {abs($ramp - $expected) <= 0.005 * abs($expected)}] \
        [expr {$worst <= 0.005}] [expr {[dict get $values q8_1] > 0}]
} -result {ok 1 1 1}

test bench-qg-5 {the value has the same sign convention for both device types} -body {
    puts "checks: kit nfet and pfet, the value's sign is opposite to the gate step, Miller charge on the inverter path"
    set decks {}
    set plans {}
    foreach geometry [list $nfet $pfet] {
        lassign [::blankfill::devfit::qg_deck $geometry tt 1.8 25] deck records
        lappend decks $deck
        lappend plans $records
    }
    set summary {}
    foreach result [::blankfill::pool::run $decks] records $plans {
        set values [dict get $result values]
        set opposite 1
        foreach record $records {
            set step [expr {[lindex [dict get $record end] 0] - [lindex [dict get $record start] 0]}]
            set value [dict get $values [dict get $record key]]
            if {$step * $value >= 0} {
                set opposite 0
            }
        }
        set inverter [expr {abs([dict get $values q8_0])}]
        set held [expr {abs([dict get $values q8_3])}]
        puts [format "  %s %s: inverter path %.4g C, gate ramp with the drain at VDD %.4g C" \
            [dict get $result name] [dict get $result status] $inverter $held]
        lappend summary [dict get $result status] $opposite [expr {$inverter > $held}]
    }
    set summary
} -result {ok 1 1 ok 1 1}

# Bench values

set good [dict create name dc_x status ok values {id0_0 1.5e-6 id1_0 -2e-6 id0_7 3e-9} \
    hash {} error "" log "" missing {}]

test bench-values-1 {a complete result gives its values} -body {
    puts "checks: ok and cached results pass with every key present"
    list [::blankfill::devfit::bench_values $nfet $good {id0_0 id0_7}] \
        [values_error $nfet [dict replace $good status cached] {id0_0 id1_0 id0_7}]
} -result {{id0_0 1.5e-6 id1_0 -2e-6 id0_7 3e-9} ok}

test bench-values-2 {a missing value fails naming the geometry, key and point} -body {
    puts "checks: a key the fit reads but the result lacks"
    set message [values_error $nfet $good {id0_0 id2_7}]
    puts "  $message"
    set message
} -result {nfet_01v8_w0.65_l0.15: bench result has no value for id2_7 (point 7)}

test bench-values-3 {a garbled value fails naming the geometry, key and point} -body {
    puts "checks: text, an empty value, NaN and a value just past the largest double fail, the largest passes"
    set messages {}
    foreach value {1.2.3 {} NaN 1.8e308 1.7976931348623157e308} {
        set result [dict replace $good values [dict create id0_0 1e-6 id1_0 $value]]
        set message [values_error $pfet $result {id0_0 id1_0}]
        puts "  \"$value\": $message"
        lappend messages $message
    }
    set messages
} -result {{pfet_01v8_hvt_w1_l0.15: bench result has a garbled value for id1_0 (point 0): "1.2.3"} {pfet_01v8_hvt_w1_l0.15: bench result has a garbled value for id1_0 (point 0): ""} {pfet_01v8_hvt_w1_l0.15: bench result has a garbled value for id1_0 (point 0): "NaN"} {pfet_01v8_hvt_w1_l0.15: bench result has a garbled value for id1_0 (point 0): "1.8e308"} ok}

test bench-values-4 {a failed run fails naming the geometry and the pool's error line} -body {
    puts "checks: a deck that ngspice cannot run, through the pool"
    set text [read_case pool_exit.sp]
    set result [::blankfill::pool::run_one [dict create name qg_nokit text $text measures {m_0}]]
    set message [values_error $nfet $result {m_0}]
    puts "  pool: [dict get $result error]"
    puts "  $message"
    list [dict get $result status] [expr {$message eq "nfet_01v8_w0.65_l0.15: bench failed: [dict get $result error]"}] \
        [string match "qg_nokit*" [dict get $result error]]
} -result {failed 1 1}

test bench-values-5 {a result that is not a pool result, or has an unknown status, fails} -body {
    puts "checks: a bare value list and a status other than ok, cached and failed"
    list [values_error $nfet {1e-6 2e-6 3e-6} {id0_0}] \
        [values_error $nfet [dict replace $good status running] {id0_0}]
} -result {{nfet_01v8_w0.65_l0.15: bench result is not a pool result: 1e-6 2e-6 3e-6} {nfet_01v8_w0.65_l0.15: bench result has status "running", expected ok, cached or failed}}

# Fitted junction against the kit's own

test bench-junction-1 {the committed junction fits equal the kit device's own capbd from a DC operating point within 1 %, nfet and pfet_01v8_hvt, at three reverse biases} -body {
    puts "checks: nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1/0.15 at 0.35, 0.95 and 1.75 V reverse, the device off"
    set errors {}
    foreach key {nfet_01v8_w0.65_l0.15 pfet_01v8_hvt_w1_l0.15} {
        set fitted [::blankfill::util::read_json [file join $::root tests cases fits_tt_025C_1v80 $key.json]]
        set geometry [dict get $fitted geometry]
        set type [dict get $geometry type]
        set rail [expr {$type eq "n" ? 0.0 : 1.8}]
        set device "m.x1.m[dict get $geometry model]"
        set body [join [list [::blankfill::deck::models tt] [::blankfill::deck::options] ".temp 25" \
            [::blankfill::netlist::card $geometry 1 d g s b] "vd d 0 $rail" "vg g 0 $rail" "vs s 0 $rail" "vb b 0 $rail"] \n]
        set points {}
        foreach reverse {0.35 0.95 1.75} {
            set drain [expr {$type eq "n" ? $reverse : 1.8 - $reverse}]
            lappend points [dict create commands [list "alter vd dc = $drain"] analysis "dc vg $rail $rail 0.1" \
                measures [list [list capbd "@$device\[capbd\]" let]]]
        }
        set result [::blankfill::pool::run_one [::blankfill::deck::build "junction check $key" $body $points]]
        if {[dict get $result status] ni {ok cached}} {
            error "$key: [dict get $result error]"
        }
        set prepared [::blankfill::acm::prepare [dict get $fitted params]]
        foreach reverse {0.35 0.95 1.75} index {0 1 2} {
            set kit [dict get $result values capbd_$index]
            set model [lindex [::blankfill::acm::junction $prepared $reverse] 0]
            set error [expr {($model - $kit) / $kit}]
            puts [format "  %s at %.2f V: kit %.5g F, fitted %.5g F, %+.2f %%" $key $reverse $kit $model [expr {100.0 * $error}]]
            lappend errors [expr {abs($error) < 0.01}]
        }
    }
    set errors
} -result {1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
