# Netlist reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use netlist


set cases [file join $::root tests cases]

proc device_of {cell type} {
    set found {}
    foreach device [dict get $cell devices] {
        if {[dict get $device type] eq $type} {
            lappend found $device
        }
    }
    return $found
}

# Drop card names and orientation, keeping what the merge decides
proc merged_summary {cell} {
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [list [dict get $device model] [dict get $device w] [dict get $device l] \
            [dict get $device nf] [dict get $device g] [lsort [list [dict get $device d] [dict get $device s]]] \
            [lsort [dict get $device cards]]]
    }
    return [lsort $result]
}

proc kit_subckt {path cell} {
    set channel [open $path r]
    set lines {}
    set inside 0
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[lindex $words 0] eq ".ends"} {
                break
            }
        }
    }
    close $channel
    return "[join $lines \n]\n"
}

# Kit and cell names
test netlist-kit-1 {sky130hd names the hd SPICE file and sky130hdll the hdll CDL file} -body {
    list [file tail [blankfill::netlist::kit_file sky130hd]] [file tail [blankfill::netlist::kit_file sky130hdll]]
} -result {sky130_fd_sc_hd.spice sky130_fd_sc_hdll.cdl}

test netlist-kit-2 {kit nokit fails with a message naming it} -body {
    blankfill::netlist::read nokit sky130_fd_sc_hd__inv_8
} -returnCodes error -match glob -result {*"nokit"*}

test netlist-kit-3 {a cell missing from the hd file fails with a message naming it} -body {
    blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_99
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_99*}

test netlist-kit-4 {an hdll cell asked for in the hd file is not found} -body {
    blankfill::netlist::read sky130hd sky130_fd_sc_hdll__inv_8
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll__inv_8*not in*}

test netlist-kit-5 {a missing netlist file fails} -body {
    blankfill::netlist::read sky130hd some_cell [file join $cases netlist_absent.sp]
} -returnCodes error -match glob -result {*missing*}

test netlist-kit-6 {a subcircuit without .ends fails} -body {
    blankfill::netlist::read sky130hdll no_ends [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*no_ends*no .ends*}

test netlist-kit-7 {an unset PDK_ROOT fails rather than guessing the kit location} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    blankfill::netlist::kit_file sky130hd
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# Ports and pin roles
test netlist-ports-1 {hd a21oi_1 ports, inputs, outputs and supplies come in .subckt order} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__a21oi_1]
    dict filter $cell key ports inputs outputs power ground nwell pwell
} -result {ports {A1 A2 B1 VGND VNB VPB VPWR Y} power VPWR ground VGND nwell VPB pwell VNB inputs {A1 A2 B1} outputs Y}

test netlist-ports-2 {hdll mux2_1 inputs A0 A1 S and output X agree with .PININFO} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__mux2_1]
    list [dict get $cell inputs] [dict get $cell outputs]
} -result {{A0 A1 S} X}

test netlist-ports-3 {an input port marked :O in .PININFO fails} -body {
    blankfill::netlist::read sky130hdll wrong_pininfo [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*port A*PININFO*}

test netlist-ports-4 {a port that connects to no transistor fails} -body {
    blankfill::netlist::read sky130hdll loose_port [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*port B connects to no transistor*}

# Garbled cards
test netlist-garbled-1 {an M card with three nodes fails naming the card} -body {
    blankfill::netlist::read sky130hdll short_card [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*MMP1 has 3 nodes*}

test netlist-garbled-6 {an X card with three nodes fails naming the card} -body {
    blankfill::netlist::read sky130hd short_x [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*X0 has 3 nodes*}

test netlist-garbled-7 {an instance of another standard cell is refused} -body {
    blankfill::netlist::read sky130hd subcell [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*X0 has 6 nodes*}

test netlist-garbled-2 {a width with an unknown suffix fails} -body {
    blankfill::netlist::read sky130hdll bad_width [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*MMP1*garbled number "1.0x"*}

test netlist-garbled-3 {a card without l fails} -body {
    blankfill::netlist::read sky130hdll no_length [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*MMP1 has no w or l*}

test netlist-garbled-4 {m=1.5 is not a whole finger count and fails} -body {
    blankfill::netlist::read sky130hdll half_finger [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*m=1.5 is not a positive whole number*}

test netlist-garbled-5 {a resistor card is refused} -body {
    blankfill::netlist::read sky130hdll resistor_card [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {*unsupported card*rI1*}

# Sizes and merging of inv_8
test netlist-inv8-1 {hd inv_8 merges to one nfet and one pfet of nf 8} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    list [llength [dict get $cell devices]] \
        [dict get [lindex [device_of $cell n] 0] nf] [llength [device_of $cell n]] \
        [dict get [lindex [device_of $cell p] 0] nf] [llength [device_of $cell p]]
} -result {2 8 1 8 1}

test netlist-inv8-2 {hd inv_8 nfet is 0.65 um by 0.15 um and pfet is pfet_01v8_hvt 1.0 um by 0.15 um} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    set n [lindex [device_of $cell n] 0]
    set p [lindex [device_of $cell p] 0]
    list [dict get $n model] [expr {[dict get $n w] == 0.65e-6}] [expr {[dict get $n l] == 0.15e-6}] \
        [dict get $p model] [expr {[dict get $p w] == 1.0e-6}] [expr {[dict get $p l] == 0.15e-6}] \
        [dict get $n params] [dict get $p params]
} -result {sky130_fd_pr__nfet_01v8 1 1 sky130_fd_pr__pfet_01v8_hvt 1 1 {} {}}

test netlist-inv8-3 {hd inv_8 merged devices keep the first card name and orientation} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    set n [lindex [device_of $cell n] 0]
    list [dict get $n name] [dict get $n d] [dict get $n g] [dict get $n s] [dict get $n b] [dict get $n cards]
} -result {X0 VGND A Y VNB {X0 X2 X3 X10 X11 X12 X13 X14}}

test netlist-inv8-4 {hdll inv_8 with m=8 gives one nfet and one pfet of nf 8} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__inv_8]
    list [llength [dict get $cell devices]] \
        [dict get [lindex [device_of $cell n] 0] nf] [dict get [lindex [device_of $cell p] 0] nf]
} -result {2 8 8}

test netlist-inv8-5 {hdll inv_8 nfet 0.65/0.15 and pfet 1.0/0.18 carry sa 0.265 sb 0.265 sd 0.28} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__inv_8]
    set n [lindex [device_of $cell n] 0]
    set p [lindex [device_of $cell p] 0]
    list [dict get $n model] [expr {[dict get $n w] == 0.65e-6}] [expr {[dict get $n l] == 0.15e-6}] \
        [dict get $p model] [expr {[dict get $p w] == 1.0e-6}] [expr {[dict get $p l] == 0.18e-6}] \
        [dict get $n params] [dict get $p params]
} -result {sky130_fd_pr__nfet_01v8 1 1 sky130_fd_pr__pfet_01v8_hvt 1 1 {sa 0.265 sb 0.265 sd 0.28} {sa 0.265 sb 0.265 sd 0.28}}

test netlist-inv8-6 {hd inv_8 with cards reversed and drain and source swapped merges the same way} -body {
    set kit [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    set other [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8 [file join $cases netlist_inv8_reordered.sp]]
    expr {[merged_summary $kit] eq [merged_summary $other]}
} -result 1

test netlist-inv8-7 {the reordered inv_8 keeps the orientation of its own first cards} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8 [file join $cases netlist_inv8_reordered.sp]]
    set n [lindex [device_of $cell n] 0]
    set p [lindex [device_of $cell p] 0]
    list [dict get $n name] [dict get $n d] [dict get $n s] [dict get $n nf] \
        [dict get $p name] [dict get $p d] [dict get $p s] [dict get $p nf]
} -result {X14 VGND Y 8 X15 VPWR Y 8}

# Multiplier folding
test netlist-fold-1 {m=2 and mult=2 on one CDL card give nf 4} -body {
    set cell [blankfill::netlist::read sky130hdll fold_inv [file join $cases netlist_fold.cdl]]
    list [dict get [lindex [device_of $cell p] 0] nf] [dict get [lindex [device_of $cell n] 0] nf]
} -result {4 1}

test netlist-fold-2 {m=3 plus a reversed m=1 card merge to nf 4, another sa or width stays apart} -body {
    set cell [blankfill::netlist::read sky130hdll fold_split [file join $cases netlist_fold.cdl]]
    set result {}
    foreach device [device_of $cell n] {
        lappend result [list [dict get $device cards] [dict get $device nf]]
    }
    set result
} -result {{{MMN1 MMN2} 4} {MMN3 1} {MMN4 1}}

# Simulated text
test netlist-text-1 {hd text equals the kit subcircuit} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    expr {[dict get $cell text] eq [kit_subckt [blankfill::netlist::kit_file sky130hd] sky130_fd_sc_hd__inv_8]}
} -result 1

test netlist-text-2 {hdll text uses X cards with sky130_fd_pr__ models and keeps m=8} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__inv_8]
    dict get $cell text
} -result {.SUBCKT sky130_fd_sc_hdll__inv_8 A VGND VNB VPB VPWR Y
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=8 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS sky130_fd_sc_hdll__inv_8
}

test netlist-text-3 {hdll a21oi_1 text has no topography, area, perim, .PININFO or continuation} -body {
    set text [dict get [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__a21oi_1] text]
    list [regexp -nocase {topography|area=|perim=|pininfo|\n\+} $text] [regexp -all -line {^X} $text]
} -result {0 6}

# Geometries and bench cards
test netlist-geometry-1 {hd a21oi_1 has one nfet and one pfet geometry, nf not part of it} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__a21oi_1]
    set result {}
    foreach geometry [blankfill::netlist::geometries [dict get $cell devices]] {
        lappend result [list [dict get $geometry model] [dict get $geometry type] \
            [dict exists $geometry nf]]
    }
    set result
} -result {{sky130_fd_pr__nfet_01v8 n 0} {sky130_fd_pr__pfet_01v8_hvt p 0}}

test netlist-geometry-2 {hdll mux2_1 has four geometries, two widths of each type} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__mux2_1]
    set result {}
    foreach geometry [blankfill::netlist::geometries [dict get $cell devices]] {
        lappend result [list [dict get $geometry type] [dict get $geometry w]]
    }
    lsort $result
} -result {{n 4.2e-07} {n 6.5e-07} {p 1e-06} {p 4.2e-07}}

test netlist-card-1 {a bench card writes w and l in um, nf and the instance parameters} -body {
    set cell [blankfill::netlist::read sky130hdll sky130_fd_sc_hdll__inv_8]
    set geometry [lindex [blankfill::netlist::geometries [device_of $cell n]] 0]
    blankfill::netlist::card $geometry dut d g s b 8
} -result {Xdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=8 sa=0.265 sb=0.265 sd=0.28}

test netlist-card-2 {a bench card with nf 1 leaves nf out} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    set geometry [lindex [blankfill::netlist::geometries [device_of $cell p]] 0]
    blankfill::netlist::card $geometry dut d g s b 1
} -result {Xdut d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}

test netlist-card-3 {a bench card with nf 0 fails} -body {
    set cell [blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    blankfill::netlist::card [lindex [blankfill::netlist::geometries [dict get $cell devices]] 0] dut d g s b 0
} -returnCodes error -match glob -result {*finger count*}

test netlist-card-4 {a geometry without a model fails} -body {
    blankfill::netlist::card {type n w 6.5e-07 l 1.5e-07 params {}} dut d g s b
} -returnCodes error -match glob -result {*no model*}

# SPICE numbers
test netlist-number-1 {SPICE suffixes meg, mil, u and a plain exponent scale correctly} -body {
    list [blankfill::netlist::number 2meg] [blankfill::netlist::number 1mil] [blankfill::netlist::number 1e+06u] [blankfill::netlist::number 3.5e-1]
} -result {2000000.0 2.54e-5 1.0 0.35}

test netlist-number-2 {a number without digits fails} -body {
    blankfill::netlist::number u
} -returnCodes error -match glob -result {*garbled number*}

# Twelve cells
test netlist-cells-1 {all twelve cells of both kits read with at least one nfet and one pfet} -body {
    set result {}
    foreach {kit library} {sky130hd hd sky130hdll hdll} {
        foreach name {a21oi_1 mux2_1 o22ai_2 xor2_1 nand3_1 inv_8} {
            set cell [blankfill::netlist::read $kit sky130_fd_sc_${library}__$name]
            lappend result [expr {[llength [device_of $cell n]] > 0 && [llength [device_of $cell p]] > 0}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
