# Tests of the datasheet's plot generator on synthetic run folders
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root post datasheet_plots.tcl]
source [file join $root tests records.tcl]
set scratch [makeDirectory plot_runs]

# Run folder RUN/spec/BENCH/FOLDER with a record and a cells.spice of the drawn array and frontend
proc run_folder {run bench folder} {
    set path [file join $run spec $bench $folder]
    file mkdir $path
    set handle [open [file join $path cells.spice] w]
    puts $handle "* cells\n.subckt gunsol_comparator_array CP1 CN1 CLKC T1 VDDA VSSA VDDD VSSD"
    puts $handle "X0 a CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.2\nC0 CLKC VSSA 1.2f\n.ends"
    puts $handle ".subckt gunsol_frontend INP INN REFP REFN PDA NBIAS CP1 CN1 VDDA VSSA"
    puts $handle "X1 CP1 INP t VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 mult=8 m=8\n.ends"
    close $handle
    return $path
}

# cells.spice with the array and the frontend, each as a schematic instance or flat
proc cells_folder {name array frontend} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set body {}
    if {$array ne ""} {
        lappend body ".subckt gunsol_comparator_array CP1 CN1 CLKC T1 VDDA VSSA VDDD VSSD"
        lappend body [expr {$array eq "schematic"
            ? "xcomp1 CP1 CN1 CLKC T1 VDDA VSSA VDDD VSSD gunsol_comparator"
            : "X0 a CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.2"}] .ends
    }
    if {$frontend ne ""} {
        lappend body ".subckt gunsol_frontend INP INN REFP REFN PDA NBIAS CP1 CN1 VDDA VSSA"
        lappend body [expr {$frontend eq "schematic"
            ? "xpre5 INP INN r5 r5 NBIAS CP1 CN1 VDDA VSSA gunsol_preamp"
            : "X1 CP1 INP t VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 mult=8 m=8"}] .ends
    }
    set handle [open $folder/cells.spice w]
    puts $handle [join $body \n]
    close $handle
    return $folder
}

proc copy_transitions {path {changes {}}} {
    global root
    set handle [open [file join $root tests cases transitions.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    foreach {row text} $changes {
        lset lines $row $text
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# The sine's delay fit takes seconds, so each run is judged once
proc worst_of {kind run} {
    global worst_cache
    if {![info exists worst_cache($kind,$run)]} {
        set worst_cache($kind,$run) [gunsol::plots::worst_$kind $run]
    }
    return $worst_cache($kind,$run)
}

proc formatted {values} {
    set result {}
    foreach value $values {
        lappend result [format %.4f [expr {$value == 0 ? 0.0 : $value}]]
    }
    return $result
}

# Ramps: transition 3 by 12 steps (0.75 LSB) and 6 by 8 steps (0.5 LSB), both orders, and a
# 250 MS/s run far worse that the plot must leave out
foreach {run first second} {ramp_a {6 8} {3 12} ramp_b {3 12} {6 8}} {
    write_record [run_folder $scratch/$run ramp tt_sample_1]/ramp.txt 260 ramp [list shifted_ramp $first]
    write_record [run_folder $scratch/$run ramp tt_sample_2]/ramp.txt 260 ramp [list shifted_ramp $second]
    write_record [run_folder $scratch/$run ramp tt_fclk_mhz_250_sample_1]/ramp.txt 260 ramp {shifted_ramp {9 24}}
}

test ramp-worst-last {the worse ramp in the second folder is taken} -body {
    lassign [gunsol::plots::worst_linearity $scratch/ramp_a] score folder linearity
    list [format %.4f $score] [file tail $folder] [formatted [lrange [dict get $linearity dnl] 1 3]] [formatted [lindex [dict get $linearity inl] 2]]
} -result {0.7500 tt_sample_2 {0.7500 -0.7500 0.0000} 0.7500}

test ramp-worst-first {the worse ramp in the first folder is taken} -body {
    lassign [gunsol::plots::worst_linearity $scratch/ramp_b] score folder
    list [format %.4f $score] [file tail $folder]
} -result {0.7500 tt_sample_1}

test ramp-at-250 {a run at 250 MS/s alone has no ramp to plot} -body {
    write_record [run_folder $scratch/ramp_250 ramp tt_fclk_mhz_250_sample_1]/ramp.txt 260 ramp ideal
    error_of {gunsol::plots::worst_linearity $scratch/ramp_250}
} -result "gunsol plots: run $scratch/ramp_250 has no ramp at 200 MS/s"

# Sine: one code 3 LSB off against one 2 LSB off, both orders
foreach {run first second} {sine_a {33 2} {33 3} sine_b {33 3} {33 2}} {
    write_record [run_folder $scratch/$run sine ff_hot]/sine.txt 70 sine [list sine_late 0 $first]
    write_record [run_folder $scratch/$run sine tt]/sine.txt 70 sine [list sine_late 0 $second]
}
write_record [run_folder $scratch/sine_one sine tt]/sine.txt 70 sine {sine_late 0 {33 1}}

test sine-worst-last {the larger error in the second folder is taken} -body {
    lassign [worst_of sine $scratch/sine_a] score folder data
    list $score [file tail $folder] [llength [dict get $data rows]]
} -result {3 tt 64}

test sine-worst-first {the larger error in the first folder is taken} -body {
    lassign [worst_of sine $scratch/sine_b] score folder
    list $score [file tail $folder]
} -result {3 ff_hot}

test sine-ideal-column {a sample's ideal code is the quantizer of its input} -body {
    lassign [worst_of sine $scratch/sine_a] score folder data
    set wrong {}
    foreach row [dict get $data rows] {
        lassign $row t code ideal
        if {$code != $ideal} {
            lappend wrong [expr {$code - $ideal}]
        }
    }
    set wrong
} -result 3

# Wake: correct codes from the sample at edge 8 (36 ns) and from edge 10 (46 ns), both orders
proc nbias {t} {
    return [expr {$t < 20.02e-9 ? 0.0 : 0.9}]
}
foreach {run first second} {wake_a 8 10 wake_b 10 8} {
    write_record [run_folder $scratch/$run wake tt_sample_1]/wake.txt 40 centre10 [list awake_from $first {}] {pd released nbias nbias}
    write_record [run_folder $scratch/$run wake tt_sample_2]/wake.txt 40 centre10 [list awake_from $second {}] {pd released nbias nbias}
}

test wake-worst-last {the later wake in the second folder is taken} -body {
    lassign [gunsol::plots::worst_wake $scratch/wake_a] score folder data
    list [format %.2f [expr {$score * 1e9}]] [file tail $folder] [format %.3f [expr {[dict get $data release] * 1e9}]]
} -result {46.00 tt_sample_2 20.025}

test wake-worst-first {the later wake in the first folder is taken} -body {
    lassign [gunsol::plots::worst_wake $scratch/wake_b] score folder
    list [format %.2f [expr {$score * 1e9}]] [file tail $folder]
} -result {46.00 tt_sample_1}

test wake-never {a converter that never wakes is the worst} -body {
    write_record [run_folder $scratch/wake_never wake tt_sample_1]/wake.txt 40 centre10 {awake_from 8 {}} {pd released nbias nbias}
    write_record [run_folder $scratch/wake_never wake tt_sample_2]/wake.txt 40 centre10 {awake_from 38 {}} {pd released nbias nbias}
    lassign [gunsol::plots::worst_wake $scratch/wake_never] score folder data
    list $score [file tail $folder] [dict get $data wake]
} -result {Inf tt_sample_2 {}}

test wake-codes {the code at D is read from its four bits} -body {
    lassign [gunsol::plots::worst_wake $scratch/wake_a] score folder data
    set codes {}
    foreach row [dict get $data rows] {
        if {[lindex $codes end] ne [lindex $row 3]} {
            lappend codes [lindex $row 3]
        }
    }
    set codes
} -result {0 10}

test wake-no-nbias {a wake record without its NBIAS column fails} -body {
    write_record [run_folder $scratch/wake_old wake tt_sample_1]/wake.txt 40 centre10 {awake_from 8 {}} {pd released}
    error_of {gunsol::plots::worst_wake $scratch/wake_old}
} -result {gunsol post: record has no column nbias}

# Transitions of the agreement bench
test transitions-read {the case file reads back with its largest difference at transition 7} -body {
    lassign [gunsol::plots::transitions_entry [file dirname [copy_transitions $scratch/agreement_case/transitions.txt]]] score folder rows
    list [format %.1f $score] [llength $rows] [lindex $rows 6]
} -result {6.5 15 {7 -46.0 -52.5}}

foreach {run first second} {agreement_a {} {12 {12 190.0 197.5}} agreement_b {12 {12 190.0 197.5}} {}} {
    copy_transitions $scratch/$run/spec/agreement/ff_hot/transitions.txt $first
    copy_transitions $scratch/$run/spec/agreement/tt/transitions.txt $second
}

test transitions-worst-last {a model 7.5 mV below the transistor in the second folder is the worst} -body {
    lassign [gunsol::plots::worst_transitions $scratch/agreement_a] score folder
    list [format %.1f $score] [file tail $folder]
} -result {7.5 tt}

test transitions-worst-first {a model 7.5 mV below the transistor in the first folder is the worst} -body {
    lassign [gunsol::plots::worst_transitions $scratch/agreement_b] score folder
    list [format %.1f $score] [file tail $folder]
} -result {7.5 ff_hot}

test transitions-header {a file with another header fails} -body {
    set path [copy_transitions $scratch/bad_header/transitions.txt {0 {k model transistor}}]
    string match "*does not start with the header*" [error_of {gunsol::plots::read_transitions $path}]
} -result 1

test transitions-short {a file with 14 transitions fails} -body {
    set path [copy_transitions $scratch/short/transitions.txt]
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-1]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    string match "*holds 14 transitions, not 15*" [error_of {gunsol::plots::read_transitions $path}]
} -result 1

test transitions-order {transitions out of order fail} -body {
    set path [copy_transitions $scratch/order/transitions.txt {3 {4 -251.0 -250.2} 4 {3 -199.4 -201.9}}]
    string match "*transition '4' stands where 3 should*" [error_of {gunsol::plots::read_transitions $path}]
} -result 1

test transitions-garbled {a value that does not parse fails} -body {
    set path [copy_transitions $scratch/garbled/transitions.txt {9 {9 49,8 51.0}}]
    string match "*'49,8' is not a number*" [error_of {gunsol::plots::read_transitions $path}]
} -result 1

# Netlist labels
test netlist-extracted {flat devices in the array and the frontend read as both extracted} -body {
    gunsol::plots::netlist $scratch/ramp_a/spec/ramp/tt_sample_1
} -result {extracted frontend and array}

# cells.spice of an extracted array and frontend with the three support blocks, each preceded by
# signoff's comment line for an extraction, or by the schematic's title alone
proc support_folder {name kinds} {
    set folder [cells_folder $name extracted extracted]
    set handle [open $folder/cells.spice a]
    foreach {block kind} $kinds {
        puts $handle [expr {$kind eq "extracted" ? "* $block, extracted by Magic" : "* $block"}]
        puts $handle ".subckt $block A Y VDDA VSSA\nX0 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends $block"
    }
    close $handle
    return $folder
}

test netlist-every-block {extracted support blocks beside the extracted array and frontend read as every block} -body {
    gunsol::plots::netlist [support_folder support_drawn {gunsol_bias extracted gunsol_pdshift extracted gunsol_clkgen extracted}]
} -result {every analog block extracted}

test netlist-support-schematic {one support block from its schematic keeps the narrower label} -body {
    list [gunsol::plots::netlist [support_folder bias_schematic {gunsol_bias schematic gunsol_pdshift extracted gunsol_clkgen extracted}]] \
        [gunsol::plots::netlist [support_folder clkgen_schematic {gunsol_clkgen schematic gunsol_bias extracted gunsol_pdshift extracted}]]
} -result {{extracted frontend and array} {extracted frontend and array}}

test netlist-support-missing {a support block left out keeps the narrower label} -body {
    gunsol::plots::netlist [support_folder no_pdshift {gunsol_bias extracted gunsol_clkgen extracted}]
} -result {extracted frontend and array}

test netlist-schematic {subcircuit instances in both blocks read as the schematic} -body {
    gunsol::plots::netlist [cells_folder schematic_run schematic schematic]
} -result schematic

test netlist-schematic-frontend {a schematic frontend under an extracted array is named} -body {
    gunsol::plots::netlist [cells_folder mixed_frontend extracted schematic]
} -result {extracted array, schematic frontend}

test netlist-schematic-array {a schematic array over an extracted frontend is named} -body {
    gunsol::plots::netlist [cells_folder mixed_array schematic extracted]
} -result {extracted frontend, schematic array}

test netlist-no-frontend {cells.spice without the frontend fails} -body {
    string match "*holds no gunsol_frontend*" \
        [error_of {gunsol::plots::netlist [cells_folder no_frontend extracted ""]}]
} -result 1

test netlist-missing {a run folder without cells.spice fails} -body {
    file mkdir $scratch/no_cells
    string match "*has no cells.spice*" [error_of {gunsol::plots::netlist $scratch/no_cells}]
} -result 1

# Missing runs
test missing-run {a run folder that is not there fails} -body {
    error_of {gunsol::plots::worst_sine $scratch/nothing}
} -result "gunsol plots: no run folder $scratch/nothing"

test missing-bench {a run without the bench fails} -body {
    error_of {gunsol::plots::worst_wake $scratch/sine_a}
} -result "gunsol plots: run $scratch/sine_a has no wake bench ($scratch/sine_a/spec/wake is missing)"

test missing-record {a run folder without its record fails} -body {
    file mkdir $scratch/sine_a/spec/sine/ss_cold
    set message [error_of {gunsol::plots::worst_sine $scratch/sine_a}]
    file delete -force $scratch/sine_a/spec/sine/ss_cold
    set message
} -result "gunsol plots: run folder $scratch/sine_a/spec/sine/ss_cold has no sine.txt"

# Drawing, which needs gnuplot
proc png_ok {path} {
    set handle [open $path rb]
    set signature [read $handle 8]
    close $handle
    return [expr {$signature eq "\x89PNG\r\n\x1a\n" && [file size $path] < 60000}]
}

test draw-all {every plot is drawn by the command line and is a small PNG} -body {
    set out [makeDirectory plot_pictures]
    set status [catch {exec tclsh [file join $root post datasheet_plots.tcl] $out linearity=$scratch/ramp_a \
        sine=$scratch/sine_one wake=$scratch/wake_a transitions=$scratch/agreement_a 2>@1} output]
    set result [list $status]
    foreach file {ramp_linearity.png sine_codes.png wake.png model_transitions.png} {
        lappend result [png_ok [file join $out $file]]
    }
    set result
} -result {0 1 1 1 1}

test draw-unknown {an unknown plot fails the command line} -body {
    set out [makeDirectory plot_pictures]
    list [catch {exec tclsh [file join $root post datasheet_plots.tcl] $out spectrum=$scratch/sine_a 2>@1} output] \
        [string match "*no plot named spectrum*" $output]
} -result {1 1}

test draw-missing {a missing run fails the command line with its reason} -body {
    set out [makeDirectory plot_pictures]
    list [catch {exec tclsh [file join $root post datasheet_plots.tcl] $out sine=$scratch/nothing 2>@1} output] \
        [string match "*no run folder*" $output]
} -result {1 1}

cleanupTests
