# Draws the datasheet's PNGs in doc/ with gnuplot from the run folders of a signoff run. The PNGs
# are generated, so edit this script and not the pictures, and redraw them with make plots.
source [file join [file dirname [file normalize [info script]]] gunsol_post.tcl]

namespace eval gunsol::plots {
    variable files {
        linearity ramp_linearity.png
        sine sine_codes.png
        wake wake.png
        transitions model_transitions.png
    }
}

proc gunsol::plots::fail {message} {
    return -code error "gunsol plots: $message"
}

# Every run folder of a bench (one a corner and sample), each of which must hold its record
proc gunsol::plots::run_folders {run bench record} {
    if {![file isdirectory $run]} {
        fail "no run folder $run"
    }
    set bench_folder [file join $run spec $bench]
    if {![file isdirectory $bench_folder]} {
        fail "run $run has no $bench bench ($bench_folder is missing)"
    }
    set folders [lsort -dictionary [glob -nocomplain -type d -directory $bench_folder *]]
    if {[llength $folders] == 0} {
        fail "$bench_folder holds no runs"
    }
    foreach folder $folders {
        if {![file readable [file join $folder $record]]} {
            fail "run folder $folder has no $record"
        }
    }
    return $folders
}

# Entry with the largest score, the first of equals: each entry is {score folder data}
proc gunsol::plots::worst {entries} {
    set result {}
    foreach entry $entries {
        if {$result eq "" || [lindex $entry 0] > [lindex $result 0]} {
            set result $entry
        }
    }
    return $result
}

# Worst entry over every run folder of a bench, each scored by the entry procedure
proc gunsol::plots::worst_run {run bench record entry} {
    set entries {}
    foreach folder [run_folders $run $bench $record] {
        lappend entries [$entry $folder]
    }
    return [worst $entries]
}

# Netlist of a whole-converter run, read from the cells that signoff put into its deck
proc gunsol::plots::netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        fail "run folder $folder has no cells.spice, so its netlist is unknown"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    # each drawn block, and the schematic subcircuits that it holds where it is not extracted
    set blocks {gunsol_comparator_array {gunsol_comparator} gunsol_frontend {gunsol_ladder gunsol_preamp gunsol_interp}}
    # the support blocks are leaves, so signoff's comment line above each one tells an extraction
    set support {gunsol_bias gunsol_pdshift gunsol_clkgen}
    set support_extracted [dict create]
    set inside ""
    set found [dict create]
    set schematic [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[regexp -nocase {^\*\s+(gunsol_\w+), extracted by } $line -> block] && [string tolower $block] in $support} {
            dict set support_extracted [string tolower $block] 1
        }
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set inside [expr {[dict exists $blocks $name] ? $name : ""}]
            if {$inside ne "" || $name in $support} {
                dict set found $name 1
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string match x* [lindex $words 0]] \
                && [lindex $words end] in [dict get $blocks $inside]} {
            dict set schematic $inside 1
        }
    }
    foreach block [dict keys $blocks] {
        if {![dict exists $found $block]} {
            fail "$path holds no $block"
        }
    }
    set support_drawn 1
    foreach block $support {
        if {![dict exists $found $block] || ![dict exists $support_extracted $block]} {
            set support_drawn 0
        }
    }
    set array [dict exists $schematic gunsol_comparator_array]
    set frontend [dict exists $schematic gunsol_frontend]
    if {$array && $frontend} {
        return schematic
    } elseif {$array} {
        return "extracted frontend, schematic array"
    } elseif {$frontend} {
        return "extracted array, schematic frontend"
    }
    if {$support_drawn} {
        return "every analog block extracted"
    }
    return "extracted frontend and array"
}

proc gunsol::plots::describe {folder} {
    return "[file tail $folder], [file dirname [file dirname [file dirname $folder]]]"
}

# Ramp runs at 200 MS/s only, since the 250 MS/s stretch rows run the same bench
proc gunsol::plots::at_200_mhz {folder} {
    if {[regexp {fclk_mhz_([0-9.]+)} [file tail $folder] -> mhz]} {
        return [expr {$mhz == 200}]
    }
    return 1
}

proc gunsol::plots::ramp_entry {folder} {
    set record [gunsol::read_record [file join $folder ramp.txt]]
    set codes {}
    foreach sample [gunsol::samples $record] {
        lappend codes [lindex $sample 2]
    }
    if {[llength $codes] < 256} {
        fail "the ramp record in $folder holds [llength $codes] samples, not 256"
    }
    set linearity [gunsol::ramp_linearity_by_code [lrange $codes 0 255]]
    set score [expr {max([gunsol::largest_magnitude [dict get $linearity dnl]], [gunsol::largest_magnitude [dict get $linearity inl]])}]
    return [list $score $folder $linearity]
}

# Worst ramp run by the larger of its DNL and INL
proc gunsol::plots::worst_linearity {run} {
    set entries {}
    foreach folder [run_folders $run ramp ramp.txt] {
        if {[at_200_mhz $folder]} {
            lappend entries [ramp_entry $folder]
        }
    }
    if {[llength $entries] == 0} {
        fail "run $run has no ramp at 200 MS/s"
    }
    return [worst $entries]
}

# Codes of the last 64 sine samples and the ideal quantizer after the delay fit
proc gunsol::plots::sine_entry {folder} {
    set record [gunsol::read_record [file join $folder sine.txt]]
    set samples [gunsol::samples $record]
    if {[llength $samples] < 64} {
        fail "the sine record in $folder holds [llength $samples] samples, not 64"
    }
    set samples [lrange $samples end-63 end]
    lassign [gunsol::sine_error $record $samples] error delay
    set times [gunsol::column $record time]
    set vin [gunsol::column $record vin]
    set rows {}
    foreach sample $samples {
        lassign $sample t - code
        lappend rows [list $t $code [gunsol::ideal_code [gunsol::value_at $times $vin [expr {$t - $delay}]]]]
    }
    return [list $error $folder [dict create error $error delay $delay rows $rows]]
}

proc gunsol::plots::worst_sine {run} {
    return [worst_run $run sine sine.txt sine_entry]
}

# Wake record with the code at D at every point. A converter that never wakes scores highest.
proc gunsol::plots::wake_entry {folder} {
    set record [gunsol::read_record [file join $folder wake.txt]]
    set wake [gunsol::wake_time $record [gunsol::samples $record] 16]
    set threshold [gunsol::logic_threshold $record]
    set times [gunsol::column $record time]
    set pd [gunsol::column $record pd]
    set rows {}
    foreach t $times pd_level $pd nbias [gunsol::column $record nbias] \
            d3 [gunsol::column $record d3] d2 [gunsol::column $record d2] \
            d1 [gunsol::column $record d1] d0 [gunsol::column $record d0] {
        set code [expr {8 * ($d3 > $threshold) + 4 * ($d2 > $threshold) + 2 * ($d1 > $threshold) + ($d0 > $threshold)}]
        lappend rows [list $t $pd_level $nbias $code]
    }
    set release [lindex [gunsol::crossings $times $pd $threshold fall] 0]
    set score [expr {$wake eq "" ? Inf : $wake}]
    return [list $score $folder [dict create wake $wake release $release rows $rows]]
}

proc gunsol::plots::worst_wake {run} {
    return [worst_run $run wake wake.txt wake_entry]
}

# Transitions of the agreement bench: header "k model_mv transistor_mv", then k = 1 to 15
proc gunsol::plots::read_transitions {path} {
    if {![file readable $path]} {
        fail "no transitions file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[join [lindex $lines 0]] ne "k model_mv transistor_mv"} {
        fail "$path does not start with the header 'k model_mv transistor_mv'"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != 15} {
        fail "$path holds [llength $rows] transitions, not 15"
    }
    set result {}
    set expected 0
    foreach row $rows {
        incr expected
        if {[llength $row] != 3} {
            fail "$path: transition $expected has [llength $row] fields, not 3"
        }
        lassign $row k model transistor
        if {$k ne $expected} {
            fail "$path: transition '$k' stands where $expected should"
        }
        foreach value [list $model $transistor] {
            if {![string is double -strict $value]} {
                fail "$path: transition $k: '$value' is not a number"
            }
        }
        lappend result [list $k $model $transistor]
    }
    return $result
}

proc gunsol::plots::transitions_entry {folder} {
    set transitions [read_transitions [file join $folder transitions.txt]]
    set largest 0.0
    foreach row $transitions {
        lassign $row k model transistor
        set largest [expr {max($largest, abs($model - $transistor))}]
    }
    return [list $largest $folder $transitions]
}

proc gunsol::plots::worst_transitions {run} {
    return [worst_run $run agreement transitions.txt transitions_entry]
}

# Any output on stderr, a warning too, fails the plot, because gnuplot warns and goes on where a
# range or a column is empty.
proc gunsol::plots::gnuplot {script png} {
    file delete $png
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

proc gunsol::plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc gunsol::plots::header {png title height} {
    return "set terminal pngcairo size 640,$height font 'sans,9' noenhanced
set output '$png'
set title \"$title\"
set grid
"
}

proc gunsol::plots::draw_linearity {entry png} {
    lassign $entry score folder linearity
    set dnl {}
    set code 0
    foreach value [dict get $linearity dnl] {
        lappend dnl [list [incr code] $value]
    }
    set inl {}
    set transition 0
    foreach value [dict get $linearity inl] {
        lappend inl [list [incr transition] $value]
    }
    set limit [expr {max(0.6, 1.1 * $score)}]
    set script [datablock dnl $dnl][datablock inl $inl]
    append script "set terminal pngcairo size 640,480 font 'sans,9' noenhanced
set output '$png'
set multiplot layout 2,1 title \"256-step ramp at 200 MS/s\\ntransistors ([netlist $folder]), [describe $folder]\"
set grid
set lmargin 10
set key off
set yrange \[-$limit:$limit\]
set xtics 1
set title 'DNL, end-point fit, largest [format %.3f [gunsol::largest_magnitude [dict get $linearity dnl]]] LSB'
set xrange \[0.5:14.5\]
set xlabel 'code'
set ylabel 'DNL (LSB)'
plot \$dnl using 1:2 with impulses lw 6 lc rgb '#1f5fa0', 0.5 dt 2 lc rgb '#c03030', -0.5 dt 2 lc rgb '#c03030'
set title 'INL, end-point fit, largest [format %.3f [gunsol::largest_magnitude [dict get $linearity inl]]] LSB'
set xrange \[0.5:15.5\]
set xlabel 'transition'
set ylabel 'INL (LSB)'
plot \$inl using 1:2 with linespoints pt 7 ps 0.8 lc rgb '#1f5fa0', 0.5 dt 2 lc rgb '#c03030', -0.5 dt 2 lc rgb '#c03030'
unset multiplot
"
    gnuplot $script $png
}

proc gunsol::plots::draw_sine {entry png} {
    lassign $entry score folder data
    set rows {}
    foreach row [dict get $data rows] {
        lassign $row t code ideal
        lappend rows [list [expr {$t * 1e9}] $code $ideal]
    }
    set title [format "96.875 MHz sine, 64 codes against the ideal quantizer (delay fit %.0f ps, largest error %s LSB)" \
        [expr {[dict get $data delay] * 1e12}] [dict get $data error]]
    set script [datablock sine $rows][header $png "$title\\ntransistors ([netlist $folder]), [describe $folder]" 420]
    append script "set xlabel 'sample time (ns)'
set ylabel 'code'
set autoscale xfix
set yrange \[-0.5:15.5\]
set ytics 0,1,15
set bmargin 6
set key at screen 0.5, screen 0.04 center horizontal
plot \$sine using 1:3 with steps lw 1.5 lc rgb '#909090' title 'ideal quantizer', \\
     \$sine using 1:2 with points pt 7 ps 0.7 lc rgb '#1f5fa0' title 'D\[3:0\]'
"
    gnuplot $script $png
}

proc gunsol::plots::draw_wake {entry png} {
    lassign $entry score folder data
    set release [dict get $data release]
    set rows {}
    foreach row [dict get $data rows] {
        lassign $row t pd nbias code
        lappend rows [list [expr {($t - $release) * 1e9}] $pd $nbias $code]
    }
    set wake [dict get $data wake]
    set figure [expr {$wake eq "" ? "no run of 16 correct codes" : [format "16 correct codes from %.1f ns" [expr {$wake * 1e9}]]}]
    set script [datablock wake $rows]
    append script "set terminal pngcairo size 640,560 font 'sans,9' noenhanced
set output '$png'
set multiplot layout 3,1 title \"Wake from zero bias, $figure\\ntransistors ([netlist $folder]), [describe $folder]\"
set grid
set lmargin 10
set key off
set xrange \[[expr {$rows eq {} ? 0 : [lindex $rows 0 0]}]:[lindex $rows end 0]\]
set format x ''
set ylabel 'PD (V)'
plot \$wake using 1:2 with lines lw 1.5 lc rgb '#c03030'
set ylabel 'NBIAS (V)'
plot \$wake using 1:3 with lines lw 1.5 lc rgb '#1f5fa0'
set format x '%g'
set xlabel 'time from PD release (ns)'
set ylabel 'D\[3:0\]'
set yrange \[-0.5:15.5\]
set ytics 0,5,15
"
    if {$wake ne ""} {
        append script "set arrow 1 from [expr {$wake * 1e9}], graph 0 to [expr {$wake * 1e9}], graph 1 nohead dt 2 lc rgb '#404040'\n"
    }
    append script "plot \$wake using 1:4 with lines lw 1.5 lc rgb '#207020'
unset multiplot
"
    gnuplot $script $png
}

proc gunsol::plots::draw_transitions {entry png} {
    lassign $entry score folder transitions
    set rows {}
    foreach row $transitions {
        lassign $row k model transistor
        lappend rows [list $k $model $transistor [expr {$model - $transistor}]]
    }
    set limit [expr {max(12, 1.2 * $score)}]
    set source [expr {[file readable [file join $folder cells.spice]] ? "transistors ([netlist $folder])" : "transistor netlist not recorded in the run folder"}]
    set script [datablock transitions $rows]
    append script "set terminal pngcairo size 640,480 font 'sans,9' noenhanced
set output '$png'
set multiplot layout 2,1 title \"Model transitions against the transistor ramp\\n$source, [describe $folder]\"
set grid
set lmargin 10
set xrange \[0.5:15.5\]
set xtics 1
set title ''
set ylabel 'transition (mV)'
set key bottom right
plot \$transitions using 1:3 with points pt 6 ps 1.4 lc rgb '#909090' title 'transistor ramp', \\
     \$transitions using 1:2 with points pt 7 ps 0.7 lc rgb '#1f5fa0' title 'model'
set key off
set title '[format "largest difference %.1f mV" $score]'
set xlabel 'transition k'
set ylabel 'model - transistor (mV)'
set yrange \[-$limit:$limit\]
plot \$transitions using 1:4 with impulses lw 6 lc rgb '#1f5fa0', 10 dt 2 lc rgb '#c03030', -10 dt 2 lc rgb '#c03030'
unset multiplot
"
    gnuplot $script $png
}

# One plot from the runs of a signoff output folder, written into the output folder
proc gunsol::plots::draw {plot run out} {
    variable files
    if {![dict exists $files $plot]} {
        fail "no plot named $plot (plots: [dict keys $files])"
    }
    set png [file join $out [dict get $files $plot]]
    draw_$plot [worst_$plot $run] $png
    return $png
}

# Command line: tclsh post/datasheet_plots.tcl OUT PLOT=RUN ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh post/datasheet_plots.tcl OUT PLOT=RUN ... (plots: [dict keys $gunsol::plots::files])"
        exit 1
    }
    gunsol::run {
        set out [lindex $argv 0]
        if {![file isdirectory $out]} {
            gunsol::plots::fail "no output folder $out"
        }
        foreach argument [lrange $argv 1 end] {
            if {![regexp {^([a-z]+)=(.+)$} $argument -> plot run]} {
                gunsol::plots::fail "'$argument' is not PLOT=RUN"
            }
            puts "[gunsol::plots::draw $plot $run $out] from $run"
        }
    }
}
