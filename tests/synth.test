# gate mapping tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util deck logic liberty synth

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) bf-synth-[pid]]
} else {
    set scratch [file join /tmp bf-synth-[pid]]
}
file mkdir $scratch

set six_path [file join $::root tests cases synth_six.lib]
set six [::blankfill::util::read_file $six_path]
set stat [::blankfill::util::read_file [file join $::root tests cases synth_stat.txt]]
set six_cells {nokit__a21oi_1 nokit__inv_8 nokit__mux2_1 nokit__nand3_1 nokit__o22ai_2 nokit__xor2_1}

# the six-cell library with one output function rewritten
proc six_with {cell function} {
    set text $::six
    set start [string first "cell ($cell)" $text]
    set first [string first "function : \"" $text $start]
    set last [string first "\";" $text $first]
    set text [string replace $text $first $last "function : \"$function\""]
    return [::blankfill::liberty::parse $text]
}

# the six-cell library without one cell
proc six_without {cell} {
    set text $::six
    set start [string first "    cell ($cell)" $text]
    set end [string first "\n    \}\n" $text $start]
    set text [string replace $text $start [expr {$end + 6}] ""]
    return [::blankfill::liberty::parse $text]
}

proc connections {tree gate} {
    set choice [dict get [blankfill::synth::choose $tree] $gate]
    list [dict get $choice cell] [dict get $choice connections]
}

# techmap

test synth-techmap-1 {the six-cell library gives one module for each ABC gate} -body {
    blankfill::synth::techmap $six_path
} -result {// nokit_six cells for the ABC gates
module \$_NOT_ (input A, output Y);
  nokit__inv_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
module \$_NAND_ (input A, input B, output Y);
  nokit__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule
module \$_XOR_ (input A, input B, output Y);
  nokit__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
module \$_MUX_ (input A, input B, input S, output Y);
  nokit__mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
module \$_AOI3_ (input A, input B, input C, output Y);
  nokit__a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule
module \$_OAI4_ (input A, input B, input C, input D, output Y);
  nokit__o22ai_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .B2(D), .Y(Y));
endmodule
}

test synth-techmap-2 {the gate cells of the six-cell library} -body {
    blankfill::synth::gate_cells $six_path
} -result {NOT nokit__inv_8 NAND nokit__nand3_1 XOR nokit__xor2_1 MUX nokit__mux2_1 AOI3 nokit__a21oi_1 OAI4 nokit__o22ai_2}

# matching by function

test synth-match-1 {functions written differently but equal give the same cells} -body {
    list [connections [six_with nokit__nand3_1 {(!A) | (!B) | (!C)}] NAND] \
        [connections [six_with nokit__xor2_1 {(A&!B) | (!A&B)}] XOR] \
        [connections [six_with nokit__o22ai_2 {!((A1+A2) * (B1+B2))}] OAI4]
} -result {{nokit__nand3_1 {A A B B C 1'b1 Y Y}} {nokit__xor2_1 {A A B B X Y}} {nokit__o22ai_2 {A1 A A2 B B1 C B2 D Y Y}}}

test synth-match-2 {a nand3 one minterm off is passed over, and a21oi with B1 tied low takes NAND} -body {
    connections [six_with nokit__nand3_1 {(!A) | (!B) | (!C) | (A&B&C)}] NAND
} -result {nokit__a21oi_1 {A1 A A2 B B1 1'b0 Y Y}}

test synth-match-3 {a mux2 one minterm off leaves MUX without a cell} -body {
    connections [six_with nokit__mux2_1 {(A0&!S) | (A1&S) | (!A0&!A1&!S)}] MUX
} -returnCodes error -result {library nokit_six has no cell for the ABC gate MUX (Y = (A&!S) | (B&S))}

test synth-match-4 {a cell named inv whose function is a buffer is passed over for NOT} -body {
    connections [six_with nokit__inv_8 {A}] NOT
} -result {nokit__xor2_1 {A A B 1'b1 X Y}}

test synth-match-5 {a cell whose function reads a pin that is not an input is left out} -body {
    connections [six_with nokit__xor2_1 {A^IQ}] XOR
} -returnCodes error -result {library nokit_six has no cell for the ABC gate XOR (Y = A^B)}

test synth-match-6 {a garbled function fails naming its cell} -body {
    connections [six_with nokit__a21oi_1 {!((A1&A2)|B1}] AOI3
} -returnCodes error -result {cell nokit__a21oi_1: garbled function "!((A1&A2)|B1": missing ")"}

# missing gates

test synth-lack-1 {a library without o22ai fails naming OAI4} -body {
    blankfill::synth::choose [six_without nokit__o22ai_2]
} -returnCodes error -result {library nokit_six has no cell for the ABC gate OAI4 (Y = !((A|B) & (C|D)))}

test synth-lack-2 {a library without xor2 fails naming XOR} -body {
    blankfill::synth::choose [six_without nokit__xor2_1]
} -returnCodes error -result {library nokit_six has no cell for the ABC gate XOR (Y = A^B)}

# mapping runs

test synth-map-1 {blend.v maps onto every cell of the six-cell library} -body {
    set result [blankfill::synth::blend $six_path [file join $scratch six]]
    set cells [dict get $result cells]
    set netlist [::blankfill::util::read_file [dict get $result netlist]]
    set placed [lsort -unique [regexp -all -inline -line {^\s+nokit__\w+(?=\s)} $netlist]]
    list [lsort [dict keys $cells]] [lsort -unique [lmap count [dict values $cells] {expr {$count >= 1}}]] \
        [lmap word $placed {string trim $word}] [blankfill::synth::check_used $cells $six_cells] \
        [lmap name {map.v map.ys yosys.log netlist.v} {file isfile [file join $scratch six $name]}]
} -result [list $six_cells 1 $six_cells {} {1 1 1 1}]

test synth-map-2 {the filled script names the design, techmap, library and netlist} -body {
    set text [::blankfill::util::read_file [file join $scratch six map.ys]]
    list [regexp {read_verilog "[^"]*/synth/blend.v"} $text] [regexp {synth -top blend -flatten} $text] \
        [regexp {abc -g NAND,XOR,MUX,AOI3,OAI4} $text] [regexp {techmap -map "[^"]*/six/map.v"} $text] \
        [regexp {read_liberty -lib "[^"]*/synth_six.lib"} $text] \
        [regexp {write_verilog -noattr -noexpr "[^"]*/six/netlist.v"} $text] [string match *\$\{* $text]
} -result {1 1 1 1 1 1 0}

test synth-map-3 {a design that yosys cannot read fails with the end of its log} -body {
    set design [file join $scratch broken.v]
    ::blankfill::util::write_file $design "module blend (input a, output y);\n  assign y = a &;\nendmodule\n"
    blankfill::synth::map $design blend $six_path [file join $scratch broken]
} -returnCodes error -match glob -result {yosys failed to map *broken.v onto *synth_six.lib, the end of *yosys.log:*ERROR*}

test synth-map-4 {a missing design fails before yosys runs} -body {
    blankfill::synth::map [file join $scratch absent.v] blend $six_path [file join $scratch absent]
} -returnCodes error -match glob -result {no design file */absent.v}

# used cells

test synth-used-1 {counts that lack mux2 fail naming it, in either order} -body {
    set counts {nokit__a21oi_1 3 nokit__inv_8 5 nokit__nand3_1 12 nokit__o22ai_2 1 nokit__xor2_1 10}
    set reversed {nokit__xor2_1 10 nokit__o22ai_2 1 nokit__nand3_1 12 nokit__inv_8 5 nokit__a21oi_1 3}
    list [catch {blankfill::synth::require_used $counts $six_cells} first] $first \
        [catch {blankfill::synth::require_used $reversed [lreverse $six_cells]} second] $second
} -result {1 {the mapping used no nokit__mux2_1} 1 {the mapping used no nokit__mux2_1}}

test synth-used-2 {a count of zero is unused, and two unused cells are both named} -body {
    set counts {nokit__a21oi_1 3 nokit__inv_8 0 nokit__nand3_1 12 nokit__o22ai_2 1 nokit__xor2_1 10}
    list [blankfill::synth::check_used $counts $six_cells] \
        [catch {blankfill::synth::require_used $counts $six_cells} message] $message
} -result {{nokit__inv_8 nokit__mux2_1} 1 {the mapping used none of nokit__inv_8, nokit__mux2_1}}

test synth-used-3 {every cell used passes} -body {
    blankfill::synth::require_used {nokit__a21oi_1 3 nokit__inv_8 5 nokit__mux2_1 4 nokit__nand3_1 12 nokit__o22ai_2 1 nokit__xor2_1 10} $six_cells
} -result {}

# stored stat reports

test synth-stat-1 {a stored stat report gives the cell counts} -body {
    blankfill::synth::counts $stat $six_cells
} -result {nokit__a21oi_1 3 nokit__inv_8 5 nokit__mux2_1 4 nokit__nand3_1 12 nokit__o22ai_2 1 nokit__xor2_1 10}

test synth-stat-2 {a garbled count line fails naming its line} -body {
    blankfill::synth::counts [string map {"    4   nokit__mux2_1" "    4   nokit__mux2_1 x"} $stat] $six_cells
} -returnCodes error -result {stat line 17 is garbled: "4   nokit__mux2_1 x"}

test synth-stat-3 {an unmapped gate in the report fails as an unknown cell} -body {
    blankfill::synth::counts [string map {nokit__mux2_1 {$_MUX_}} $stat] $six_cells
} -returnCodes error -result {stat line 17 counts $_MUX_, which is not a cell of the library}

test synth-stat-4 {rows that do not add up to the total fail} -body {
    blankfill::synth::counts [string map {"35 cells" "36 cells"} $stat] $six_cells
} -returnCodes error -result {stat rows add up to 35 cells, but the report gives 36}

test synth-stat-5 {a report without a cell total fails} -body {
    blankfill::synth::counts [string map {"35 cells" "35 items"} $stat] $six_cells
} -returnCodes error -result {stat report has no line with the number of cells}

file delete -force $scratch
cleanupTests
