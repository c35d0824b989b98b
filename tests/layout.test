# Tests of the finger merge of extracted netlists
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout merge_fingers.tcl]
source $script
set scratch [makeDirectory merge_fingers]

proc netlist {body} {
    return ".subckt cell OUT IN TAIL VSS\n$body\n.ends"
}

proc device_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc params {line} {
    set values [dict create]
    foreach word [lrange $line 6 end] {
        lassign [split $word =] key value
        dict set values $key $value
    }
    return $values
}

# Two fingers lying opposite ways, with unequal junctions, in both orders
set forward "X1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=6 l=0.5"
set reversed "X2 TAIL IN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=10 as=5 ps=14 w=6 l=0.5"

test merge-reversed-finger {a reversed finger joins with its areas on the right terminals} -body {
    lassign [merge_fingers::merge [netlist "$forward\n$reversed"]] text count
    set line [lindex [device_lines $text] 0]
    set values [params $line]
    list $count [llength [device_lines $text]] [lrange $line 1 4] \
        [dict get $values m] [dict get $values ad] [dict get $values as] \
        [dict get $values pd] [dict get $values ps]
} -result {1 1 {OUT IN TAIL VSS} 2 3 2.5 9 8}

test merge-order {the same device whichever finger comes first} -body {
    lassign [merge_fingers::merge [netlist "$reversed\n$forward"]] text count
    set line [lindex [device_lines $text] 0]
    set values [params $line]
    list [lrange $line 1 4] [dict get $values m] [dict get $values ad] [dict get $values as]
} -result {{OUT IN TAIL VSS} 2 3 2.5}

test merge-multiplier {a finger that already has m counts m times} -body {
    lassign [merge_fingers::merge [netlist "$forward m=2\n$reversed"]] text count
    set values [params [lindex [device_lines $text] 0]]
    list [dict get $values m] [dict get $values ad] [dict get $values as]
} -result {3 2.33333 2.33333}

test merge-mult {the merged device has mult equal to m, for its mismatch spread} -body {
    lassign [merge_fingers::merge [netlist "$forward\n$reversed\n[string map {X1 X3} $forward]"]] text count
    set values [params [lindex [device_lines $text] 0]]
    list $count [dict get $values mult] [dict get $values m]
} -result {2 3 3}

test merge-mult-counted {a finger with m = mult = 2 counts twice in both} -body {
    lassign [merge_fingers::merge [netlist "$reversed\n$forward mult=2 m=2"]] text count
    set values [params [lindex [device_lines $text] 0]]
    list [dict get $values mult] [dict get $values m]
} -result {3 3}

test merge-mult-differs {a finger whose mult differs from its m fails} -body {
    merge_fingers::merge [netlist "$forward mult=4 m=2\n$reversed"]
} -returnCodes error -result {mult and m differ on X1}

test merge-single-unchanged {a finger with no partner keeps no m or mult} -body {
    lassign [merge_fingers::merge [netlist $forward]] text count
    set values [params [lindex [device_lines $text] 0]]
    list $count [dict exists $values m] [dict exists $values mult]
} -result {0 0 0}

test merge-apart {other gate, width, length, bulk or model stays apart} -body {
    set lines [list $forward \
        "X3 OUT INB TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=6 l=0.5" \
        "X4 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=3 l=0.5" \
        "X5 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=6 l=1" \
        "X6 OUT IN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=6 l=0.5" \
        "X7 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=6 l=0.5"]
    lassign [merge_fingers::merge [netlist [join $lines \n]]] text count
    list $count [llength [device_lines $text]] [string match *m=* $text]
} -result {0 6 0}

test merge-copies {resistors, capacitors, comments and continuations pass unchanged} -body {
    set body "* wiring\nX8 OUT VDD VSS sky130_fd_pr__res_high_po_0p69 l=8.4\nC1 OUT VSS 1.5f\n$forward\n+ m=1"
    lassign [merge_fingers::merge [netlist $body]] text count
    list [string match "*X8 OUT VDD VSS sky130_fd_pr__res_high_po_0p69 l=8.4\nC1 OUT VSS 1.5f*" $text] \
        [string match "* wiring*" $text] [llength [device_lines $text]]
} -result {1 1 2}

# Unreadable netlists
test merge-three-terminals {a transistor with three nets fails} -body {
    merge_fingers::merge [netlist "X1 OUT IN TAIL sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
} -returnCodes error -match glob -result "*four terminals*"

test merge-no-width {a transistor without w fails} -body {
    merge_fingers::merge [netlist "X1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15"]
} -returnCodes error -match glob -result "*without w*"

test merge-garbled-value {a value that is not a number fails} -body {
    merge_fingers::merge [netlist "X1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 w=1u0 l=0.15"]
} -returnCodes error -match glob -result "*not a number*"

test merge-unknown-line {an element it does not know fails} -body {
    merge_fingers::merge [netlist "L1 OUT VSS 1n"]
} -returnCodes error -match glob -result "*not understood*"

test merge-truncated {a netlist cut before .ends fails} -body {
    merge_fingers::merge ".subckt cell A B\n$forward"
} -returnCodes error -match glob -result "*inside a .subckt*"

test merge-empty {an empty file fails and writes nothing} -body {
    set empty [makeFile "" empty.spice $scratch]
    set status [catch {exec tclsh $script $empty $scratch/empty_out.spice 2>@1} output]
    list $status [string match "*no .subckt*" $output] [file exists $scratch/empty_out.spice]
} -result {1 1 0}

test merge-missing-file {a missing netlist fails} -body {
    set status [catch {exec tclsh $script $scratch/none.spice $scratch/none_out.spice 2>@1} output]
    list $status [file exists $scratch/none_out.spice]
} -result {1 0}

test merge-command {the command writes the merged netlist} -body {
    set source [makeFile [netlist "$forward\n$reversed"] two.spice $scratch]
    exec tclsh $script $source $scratch/two_out.spice
    set channel [open $scratch/two_out.spice]
    set text [read $channel]
    close $channel
    list [string match "* Written by layout/merge_fingers.tcl*" $text] [llength [device_lines $text]]
} -result {1 1}

cleanupTests
