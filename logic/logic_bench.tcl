#!/usr/bin/env tclsh
# Encoder and model in Icarus: the self-checking testbench, the reset test and the test-mode frames
set here [file dirname [file normalize [info script]]]
source [file join $here logic_check.tcl]
source [file join $here .. post tester.tcl]

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set out $::env(SIGNOFF_DIR)
} else {
    set out [file join $root build logic]
}
file mkdir $out

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# 400 MHz is the preamplifier's bandwidth budget
set parameters [file join $out logic_model.params]
gunsol::logic::write_parameters $parameters 400e6

set program [file join $out logic_tb.vvp]
set sources [lmap name {benches/logic_tb.sv rtl/gunsol_model.sv rtl/gunsol_encoder.sv} {file join $root $name}]
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
lappend sources [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $program {*}$sources 2>@1} message]} {
    stop "iverilog failed: $message"
}
set status [catch {exec vvp -n $program +gunsol_params=$parameters +record_dir=$out 2>@1} output]
set channel [open [file join $out logic_tb.log] w]
puts $channel $output
close $channel
if {$status} {
    puts $output
    stop "the simulation failed"
}

# The bench's own figures are summed below, so only its failures are passed on
foreach line [split $output \n] {
    if {[string match "FAIL*" $line]} {
        puts $line
    }
}

if {[catch {
    set figures [gunsol::logic::bench_figures $output]

    set ramp [gunsol::tester::read_record [file join $out logic_ramp_frames.txt]]
    set bubble [gunsol::tester::read_record [file join $out logic_bubble_frames.txt]]
} message]} {
    stop $message
}

# Frames that the tester procedure rejects are failures of the encoder, not of the bench
set misses {}
set frame_checks 0
if {[catch {
    # ramp, a frame every 3.125 mV
    set ramp_figures [gunsol::tester::ramp_figures {*}$ramp]
    set trips [dict get $ramp_figures trips]
    lappend misses {*}[gunsol::logic::trip_misses $trips]
    set bubbles [dict get $ramp_figures bubble_frames]
    if {$bubbles > 0} {
        lappend misses "ramp frames: $bubbles frames with a bubble on an ideal converter"
    }
    set out_of_order [dict get $ramp_figures out_of_order]
    if {[llength $out_of_order] > 0} {
        lappend misses "ramp frames: comparators $out_of_order out of order on an ideal converter"
    }
    lappend misses {*}[gunsol::logic::linearity_misses [gunsol::tester::linearity $trips]]
    incr frame_checks 19
} message]} {
    lappend misses "ramp frames: $message"
    incr frame_checks
}
if {[catch {
    # raw word with the planted bubble
    set words [gunsol::tester::words [lindex $bubble 1]]
    lappend misses {*}[gunsol::logic::word_misses $words [dict get $figures planted_word]]
    incr frame_checks [llength $words]
} message]} {
    lappend misses "bubble frames: $message"
    incr frame_checks
}

foreach miss $misses {
    puts "FAIL in the frames: $miss"
}
puts "checks = [expr {[dict get $figures checks] + $frame_checks}]"
puts "skipped = [dict get $figures skipped]"
puts "failures = [expr {[dict get $figures bench_failures] + [llength $misses]}]"
puts "reset_unknowns = [dict get $figures reset_unknowns]"
