# deck generator tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist devfit verify liberty logic calibrate flow paths

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) bf-deck-[pid]]
} else {
    set scratch [file join /tmp bf-deck-[pid]]
}
file mkdir $scratch

# copy one cell's subcircuit out of the kit's SPICE file
proc kit_subcircuit {cell} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -lineanchor "^\\.subckt $cell .*?^\\.ends\$" $text subcircuit]} {
        error "$cell not found in $path"
    }
    return $subcircuit
}

# make the body of an hd inv_8 deck with a rising input
proc inv8_body {} {
    return [join [list \
        [::blankfill::deck::models tt] \
        [kit_subcircuit sky130_fd_sc_hd__inv_8] \
        "[::blankfill::deck::options] abstol=1e-12" \
        ".temp 25" \
        "xdut a 0 0 vdd vdd y sky130_fd_sc_hd__inv_8" \
        "vdd vdd 0 1.8" \
        "va a 0 pwl(0 0 0.1n 0 0.11n 1.8)" \
        "cload y 0 1f"] \n]
}

# make one point of the inv_8 sweep
proc inv8_point {slew load} {
    set start 1e-10
    set stop [expr {$start + 2.5 * $slew + 10 * $load * 1.8 / 1e-3}]
    set step [expr {$stop / 500}]
    return [dict create \
        commands [list \
            [format "alter @va\[pwl\] = \[ 0 0 %.6g 0 %.6g 1.8 \]" $start [expr {$start + $slew}]] \
            [format "alter cload = %.6g" $load]] \
        analysis [format "tran %.6g %.6g" $step $stop] \
        measures {{tpd "TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1"}}]
}

proc count_lines {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

set rc_point [dict create commands {{alter c1 = 2p}} analysis "tran 10p 5n" \
    measures {{rise "when v(out)=0.5 rise=1"} {peak "max v(out)"}}]

test deck-fill-1 {template fields are filled from the values} -body {
    puts "checks: every \${KEY} is replaced, unused values are allowed"
    ::blankfill::deck::fill "r1 a b \${R}\nc1 b 0 \${C} \${R}\n" {R 1k C 2p unused 7}
} -result "r1 a b 1k\nc1 b 0 2p 1k\n"

test deck-fill-2 {a template file is read} -body {
    puts "checks: a path names a template file"
    set path [file join $::scratch tran.sp]
    set channel [open $path w]
    puts $channel "* \${TITLE}\nv1 in 0 \${VDD}"
    close $channel
    ::blankfill::deck::fill $path {TITLE inv VDD 1.8}
} -result "* inv\nv1 in 0 1.8\n"

test deck-fill-3 {a field with no value is refused by name} -body {
    puts "checks: an unknown template field is an error naming it"
    set messages {}
    foreach values {{R 1k} {}} {
        catch {::blankfill::deck::fill "r1 a b \${R}\nc1 b 0 \${C}\n" $values} message
        puts "  refused: $message"
        lappend messages $message
    }
    set messages
} -result {{template field C has no value} {template fields C, R have no value}}

test deck-models-1 {the model line names the kit library and the corner} -body {
    puts "checks: .lib with the absolute sky130.lib.spice path, unknown corners refused"
    set line [::blankfill::deck::models ss]
    catch {::blankfill::deck::models typical} message
    puts "  $line"
    puts "  refused: $message"
    list [expr {$line eq ".lib [file normalize $::env(PDK_ROOT)]/sky130A/libs.tech/combined/sky130.lib.spice ss"}] \
        [string match "unknown corner typical*" $message]
} -result {1 1}

test deck-options-1 {the solver options match the sign-off simulations} -body {
    puts "checks: the .option line"
    ::blankfill::deck::options
} -result ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

test deck-control-1 {a point loop measures and echoes each value with its index} -body {
    puts "checks: the .control block of two points, the second a dc sweep"
    set control [::blankfill::deck::control [list $rc_point \
        [dict create analysis "dc v1 0 1 0.1" measures {{gain "find v(out) at=0.5"}}]]]
    puts [dict get $control text]
    list [dict get $control measures] [dict get $control text]
} -result [list {rise_0 peak_0 gain_1} [join {
    .control
    {echo "point 0"}
    {alter c1 = 2p}
    {tran 10p 5n}
    {meas tran rise_0 when v(out)=0.5 rise=1}
    {echo "rise_0 = $&rise_0"}
    {meas tran peak_0 max v(out)}
    {echo "peak_0 = $&peak_0"}
    {echo "point 1"}
    {dc v1 0 1 0.1}
    {meas dc gain_1 find v(out) at=0.5}
    {echo "gain_1 = $&gain_1"}
    quit
    .endc
} \n]\n]

test deck-control-2 {alterparam and reset are refused in a point loop} -body {
    puts "checks: each command that reloads the models is refused, naming it"
    set messages {}
    foreach command {{alterparam cl=2p} {RESET} {  reset  } {alter c1 = 1p; reset}} {
        set point [dict replace $rc_point commands [list {alter c1 = 3p} $command]]
        catch {::blankfill::deck::control [list $rc_point $point]} message
        puts "  refused: $message"
        lappend messages [lindex $message 0] [string match "* in point 1 *" $message]
    }
    catch {::blankfill::deck::control [list [dict replace $rc_point analysis "op"]]} message
    puts "  refused: $message"
    lappend messages [string match "*expected one of tran, dc, ac" $message]
} -result {alterparam 1 RESET 1 reset 1 reset 1 1}

test deck-build-1 {a deck is title, body, control block and .end} -body {
    puts "checks: the title is the first line and .end the last"
    set deck [::blankfill::deck::build "rc step" "v1 in 0 1\nr1 in out 1k\nc1 out 0 1p\n" [list $rc_point]]
    set lines [split [string trimright [dict get $deck text] \n] \n]
    list [dict get $deck name] [lindex $lines 0] [lindex $lines 1] [lindex $lines end] \
        [dict get $deck measures]
} -result {rc_step {* rc step} {v1 in 0 1} .end {rise_0 peak_0}}

test deck-control-3 {a let measure takes a vector expression and is echoed like meas} -body {
    puts "checks: {NAME EXPRESSION let} gives a let line, an unknown method is refused"
    set point [dict create analysis "ac lin 1 1e6 1e6" \
        measures {{cap "abs(imag(i(v1)))/(2*pi*1e6)" let} {gain "find vm(out) at=1e6" meas}}]
    set control [::blankfill::deck::control [list $point]]
    catch {::blankfill::deck::control [list [dict replace $point measures {{cap "i(v1)" print}}]]} message
    puts "  refused: $message"
    list [lrange [split [dict get $control text] \n] 3 6] $message
} -result {{{let cap_0 = abs(imag(i(v1)))/(2*pi*1e6)} {echo "cap_0 = $&cap_0"} {meas ac gain_0 find vm(out) at=1e6} {echo "gain_0 = $&gain_0"}} {measurement cap in point 0 has method "print", expected meas or let}}

test deck-control-4 {a reset hidden in a measurement is refused} -body {
    puts "checks: a semicolon after a meas or let spec cannot slip a reload into the loop"
    set messages {}
    foreach measure {{rise "when v(out)=0.5 rise=1; reset"} {cap "1; alterparam c=1p" let}} {
        catch {::blankfill::deck::control [list [dict replace $rc_point measures [list $measure]]]} message
        puts "  refused: $message"
        lappend messages [lindex $message 0]
    }
    set messages
} -result {reset alterparam}

test deck-compose-1 {a template deck equals the built deck of the same title and body} -body {
    puts "checks: title line, body, point loop in place of \${POINTS}, .end, name from the title"
    set template "* rc step \${LOAD}\nv1 in 0 1\nr1 in out 1k\nc1 out 0 \${LOAD}\n\${POINTS}\n.end\n"
    set composed [::blankfill::deck::compose $template {LOAD 1p} [list $rc_point]]
    set built [::blankfill::deck::build "rc step 1p" "v1 in 0 1\nr1 in out 1k\nc1 out 0 1p\n" [list $rc_point]]
    list [expr {$composed eq $built}] [dict get $composed name]
} -result {1 rc_step_1p}

test deck-compose-2 {a template without one POINTS line, a title or .end is refused} -body {
    puts "checks: each malformed template is named, and POINTS is not taken from the values"
    set messages {}
    foreach template [list \
            "* rc\nr1 a 0 1k\n.end\n" \
            "* rc\n\${POINTS}\n\${POINTS}\n.end\n" \
            "r1 a 0 1k\n\${POINTS}\n.end\n" \
            "* rc\nr1 a 0 1k\n\${POINTS}\n"] {
        catch {::blankfill::deck::compose $template {} [list $rc_point]} message
        lappend messages [regsub {^deck template .* must} $message {must}]
    }
    catch {::blankfill::deck::compose "* rc\n\${POINTS}\n.end\n" {POINTS x} [list $rc_point]} message
    lappend messages $message
    catch {::blankfill::deck::compose nosuchdeck {} [list $rc_point]} message
    lappend messages $message
    foreach message $messages {
        puts "  refused: $message"
    }
    set messages
} -result {{must hold one ${POINTS} line} {must hold one ${POINTS} line} {must begin with a title line starting with *} {must end with .end} {template value POINTS is reserved for the point loop} {no template file nosuchdeck}}

# Templates and the direct deck

set inv8_library [dict create vdd 1.8 derate 1.0 lower 0.2 upper 0.8 input 0.5 output 0.5]
set inv8_cell [::blankfill::netlist::read sky130hd sky130_fd_sc_hd__inv_8]

# make one direct point of the inv_8 output fall
proc direct_point {transition load {charge 0}} {
    return [dict create arc [dict create pin A output Y state {} edge fall sense negative_unate] \
        transition $transition load $load charge $charge]
}

test deck-templates-1 {every template in decks/ fills with no field left} -body {
    puts "checks: each decks/*.sp through its generator, no \${FIELD} in the deck, title first"
    set geometry [dict create model sky130_fd_pr__nfet_01v8 type n w 0.65e-6 l 0.15e-6 params {}]
    set decks [dict create \
        direct [lindex [::blankfill::verify::deck inv8 $inv8_cell $inv8_library tt 25 1e-3 [list [direct_point 1e-10 5e-15]]] 0] \
        dc_bench [lindex [::blankfill::devfit::dc_deck $geometry tt 1.8 25] 0] \
        ac_bench [lindex [::blankfill::devfit::ac_deck $geometry tt 1.8 25] 0] \
        gate_charge [lindex [::blankfill::devfit::qg_deck $geometry tt 1.8 25] 0] \
        chain [::blankfill::paths::chain_deck inv8 [dict create start a start_edge rise end y end_edge fall arrival 2e-11 \
            stages [list [dict create instance u1 cell sky130_fd_sc_hd__inv_8 pin A output Y in_edge rise out_edge fall slew 1e-10 load 5e-15]]] \
            [dict create netlist [::blankfill::paths::read_netlist "module m (a, y); input a; output y; sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(y)); endmodule"] \
                libraries [dict create sky130hd [::blankfill::flow::library sky130hd tt_025C_1v80]] cells [dict create sky130_fd_sc_hd__inv_8 $inv8_cell] \
                arcs [dict create sky130_fd_sc_hd__inv_8 {tables {A-Y/negative/fall {{transition 1e-10 load 1e-15 delay_state {}}}}}] load 0.005]]]
    set result {}
    foreach path [lsort [glob -directory [file join $::root decks] *.sp]] {
        set template [file rootname [file tail $path]]
        if {![dict exists $decks $template]} {
            puts "  $template: no generator in this test"
            lappend result $template none
            continue
        }
        set text [dict get $decks $template text]
        set left [regexp -all -inline {\$\{[^{}\s]+\}} $text]
        set channel [open $path r]
        set title [lindex [split [read $channel] \n] 0]
        close $channel
        set prefix [lindex [split $title "\$"] 0]
        puts "  $template: [llength [split $text \n]] lines, fields left: [llength $left], [lindex [split $text \n] 0]"
        lappend result $template [llength $left] [string match "$prefix*" $text]
    }
    set result
} -result {ac_bench 0 1 chain 0 1 dc_bench 0 1 direct 0 1 gate_charge 0 1}

test deck-direct-1 {the direct deck of one inv_8 point keeps its lines} -body {
    puts "checks: models, options, cell instance, supplies, sources, alters, tran and measurements of a falling output"
    lassign [::blankfill::verify::deck inv8-point $inv8_cell $inv8_library tt 25 3e-4 \
        [list [direct_point 1.233e-10 5e-15 1]]] deck plan
    set lines [lsearch -all -inline -not -regexp [split [dict get $deck text] \n] {^X\d+ }]
    puts "  [join $lines "\n  "]"
    list [dict get $deck name] [dict get $deck measures] $plan [lrange $lines 0 5] [lrange $lines 6 end]
} -result [list inv8-point {d_0 tl_0 th_0 q_0} {{0 {d tl th q}}} \
    [list {* direct transients inv8-point} [::blankfill::deck::models tt] \
        {.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12} .temp\ 25 \
        {.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y} .ends] \
    {{xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8} {vvpwr vpwr 0 1.8} {vvpb vpb 0 1.8} {vvgnd vgnd 0 0} {vvnb vnb 0 0} {va a 0 pwl(0 0 1 0)} {cload_y y 0 1f} .control {echo "point 0"} {alter @va[pwl] = [ 0 0 2.000000e-11 0 2.255000e-10 1.8 6.255000e-09 1.8 ]} {alter cload_y = 5.000000e-15} {tran 3.1275e-13 6.255000e-10 0 3.1275e-12} {meas tran d_0 TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1} {echo "d_0 = $&d_0"} {meas tran tl_0 WHEN v(y)=0.36000000000000004 FALL=1} {echo "tl_0 = $&tl_0"} {meas tran th_0 WHEN v(y)=1.4400000000000002 FALL=1} {echo "th_0 = $&th_0"} {meas tran q_0 INTEG i(va) FROM=0 TO=6.255000e-10} {echo "q_0 = $&q_0"} quit .endc .end {}}]

test deck-direct-2 {a 49-point hd inv_8 direct deck loads the models once} -body {
    puts "checks: verify::deck with 7 ramps x 7 loads, one .lib line, one circuit load, 49 transients"
    file delete -force [file join $::scratch build]
    ::blankfill::pool::configure -build [file join $::scratch build]
    set points {}
    foreach transition {1e-11 2.3e-11 5.31e-11 1.233e-10 2.83e-10 6.503e-10 1.5e-09} {
        foreach load {5e-16 1.58e-15 5e-15 1.58e-14 5e-14 1.58e-13 5e-13} {
            lappend points [direct_point $transition $load]
        }
    }
    lassign [::blankfill::verify::deck inv8-direct $inv8_cell $inv8_library tt 25 1e-3 $points] deck plan
    set text [dict get $deck text]
    set libs [count_lines $text {^\.lib }]
    set reloads [count_lines $text {^\s*(alterparam|reset)\M}]

    set result [::blankfill::pool::run_one $deck]
    set channel [open [dict get $result log] r]
    set output [read $channel]
    close $channel
    set circuits [count_lines $output {^Circuit: }]
    set resets [count_lines $output {^Reset re-loads circuit}]
    set transients [count_lines $output {^Initial Transient Solution}]
    puts "  $libs .lib line, $reloads alterparam or reset, [dict get $result status] [dict get $result error]"
    puts "  ngspice printed $circuits circuit load, $resets resets, $transients transients"
    list $libs $reloads [dict get $result status] [dict size [dict get $result values]] $circuits $resets $transients
} -result {1 0 ok 147 1 0 49}

test deck-inv8-1 {a 49-point hd inv_8 deck loads the models once} -body {
    puts "checks: 7 ramps x 7 loads in one deck, one .lib line, 49 delays, one circuit load"
    file delete -force [file join $::scratch build]
    ::blankfill::pool::configure -build [file join $::scratch build]
    set slews {1e-11 2.3e-11 5.31e-11 1.233e-10 2.83e-10 6.503e-10 1.5e-09}
    set loads {5e-16 1.58e-15 5e-15 1.58e-14 5e-14 1.58e-13 5e-13}
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [inv8_point $slew $load]
        }
    }
    set deck [::blankfill::deck::build "hd inv_8 fall tt" [inv8_body] $points]
    set text [dict get $deck text]
    set libs [count_lines $text {^\.lib }]
    set reloads [count_lines $text {^\s*(alterparam|reset)\M}]
    puts "  deck has [llength [split $text \n]] lines, $libs .lib line, $reloads alterparam or reset"

    set result [::blankfill::pool::run_one $deck]
    set channel [open [dict get $result log] r]
    set output [read $channel]
    close $channel
    set circuits [count_lines $output {^Circuit: }]
    set resets [count_lines $output {^Reset re-loads circuit}]
    set transients [count_lines $output {^Initial Transient Solution}]
    puts "  [dict get $result status] [dict get $result error], [dict size [dict get $result values]] delays"
    puts "  ngspice printed $circuits circuit load, $resets resets, $transients transients"

    # The delay must grow with the load at every ramp, which shows that
    # each alter took effect.
    set rising 0
    set values [dict get $result values]
    for {set row 0} {$row < 7} {incr row} {
        set grows 1
        for {set column 1} {$column < 7} {incr column} {
            set index [expr {7 * $row + $column}]
            if {[dict get $values tpd_$index] <= [dict get $values tpd_[expr {$index - 1}]]} {
                set grows 0
            }
        }
        incr rising $grows
    }
    puts "  delay at 10 ps and 0.5 fF [dict get $values tpd_0], at 1.5 ns and 0.5 pF [dict get $values tpd_48]"
    list $libs $reloads [dict get $result status] [dict size $values] $circuits $resets $transients $rising
} -result {1 0 ok 49 1 0 49 7}

test deck-inv8-2 {the load count sees a reset} -body {
    puts "checks: a hand-edited deck with reset between two points shows two circuit loads"
    set deck [::blankfill::deck::build "hd inv_8 reset" [inv8_body] \
        [list [inv8_point 1e-11 5e-16] [inv8_point 1e-11 5e-15]]]
    set text [string map {"echo \"point 1\"\n" "echo \"point 1\"\nreset\n"} [dict get $deck text]]
    set result [::blankfill::pool::run_one [dict replace $deck text $text]]
    set channel [open [dict get $result log] r]
    set output [read $channel]
    close $channel
    set circuits [count_lines $output {^Circuit: }]
    set resets [count_lines $output {^Reset re-loads circuit}]
    puts "  ngspice printed $circuits circuit loads, $resets reset"
    list [dict get $result status] $circuits $resets
} -result {ok 2 1}

file delete -force $scratch
cleanupTests
