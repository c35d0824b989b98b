# Gunsol real-number model: block simulations, parameter file, model runs and their figures

source [file join [file dirname [file dirname [file normalize [info script]]]] post gunsol_post.tcl]

namespace eval gunsol::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable comparators 15
    variable ramp_first_centre [expr {-0.4 + 0.003125 / 2}]
    variable ramp_step 0.003125
}

proc gunsol::model::fail {message} {
    return -code error "gunsol model: $message"
}

proc gunsol::model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

proc gunsol::model::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc gunsol::model::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Records of the model bench

# Model record: header "vin code", then one sample a line
proc gunsol::model::read_samples {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[string trim [lindex $lines 0]] ne "vin code"} {
        fail "record $path does not start with the header 'vin code'"
    }
    if {[llength $lines] < 2} {
        fail "record $path holds no samples"
    }
    set vins {}
    set codes {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != 2} {
            fail "record $path line $row has [llength $line] fields, not 2"
        }
        lassign $line vin code
        if {![string is double -strict $vin]} {
            fail "record $path line $row: '$vin' is not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            fail "record $path line $row: '$code' is not a code from 0 to 15"
        }
        lappend vins $vin
        lappend codes $code
    }
    return [list $vins $codes]
}

# Signal power in bin cycles against everything else but DC, for a coherently sampled record.
# With coherent sampling the sine falls in one bin, so a single DFT term and the variance are enough.
proc gunsol::model::sndr_db {codes cycles} {
    set count [llength $codes]
    if {$count < 16} {
        fail "too few samples ($count) for an SNDR"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        fail "signal bin $cycles is not between 1 and [expr {$count / 2}]"
    }
    foreach code $codes {
        if {![string is double -strict $code]} {
            fail "'$code' is not a code"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set total 0.0
    set real 0.0
    set imaginary 0.0
    set n 0
    set omega [expr {2.0 * acos(-1) * $cycles / $count}]
    foreach code $codes {
        set x [expr {$code - $mean}]
        set total [expr {$total + $x * $x}]
        set real [expr {$real + $x * cos($omega * $n)}]
        set imaginary [expr {$imaginary + $x * sin($omega * $n)}]
        incr n
    }
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / $count}]
    set rest [expr {$total - $signal}]
    if {$signal <= 0.0 || $rest <= 0.0} {
        fail "no signal or no error in the record, so no SNDR"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Block simulations in the run folder and the parameter file written from them
proc gunsol::model::parameters_here {directory} {
    set parameters [block_parameters $directory]
    set parameter_file [write_parameters [file join $directory gunsol_model.par] $parameters]
    return [list $parameters $parameter_file]
}

# Decks

# Deck text with every .include of a $ROOT file put in its place, because ngspice expands no $ROOT.
# The title line of an included bench is dropped, and so is its .control block when asked to.
proc gunsol::model::inline {path {circuit_only 0}} {
    variable root
    set result {}
    set lines [split [read_file $path] \n]
    if {[string match *.sp $path]} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        if {$circuit_only && [regexp -nocase {^\s*\.control} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            append result "* from $relative\n" [inline [file join $root $relative]] \n
            continue
        }
        append result [string map [list {$ROOT} $root] $line] \n
    }
    return $result
}

# ngspice start-up lines of signoff's own runs, so that a seed gives the same numbers here
proc gunsol::model::write_spiceinit {directory} {
    write_file [file join $directory .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n]\n
}

# Deck head: title, corner models and the cells of the bench
proc gunsol::model::deck_head {title} {
    return "$title\n.include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n"
}

# Runs one deck in batch in its folder. A non-zero exit, an error line or an aborted analysis fails.
proc gunsol::model::ngspice {directory deck} {
    write_spiceinit $directory
    set log [file rootname $deck].log
    set status [catch {
        exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $directory $deck $log
    } message]
    set output [read_file $log]
    if {$status} {
        fail "ngspice failed on $deck (see $log): $message"
    }
    foreach pattern {{(?in)^\s*error\M} {(?in)^\s*fatal\M} {(?i)simulation\(s\) aborted}
                     {(?i)timestep too small} {(?i)no such vector} {(?i)could not find a valid}} {
        if {[regexp $pattern $output line]} {
            fail "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    return $output
}

# Value printed by ngspice as "name = value"
proc gunsol::model::printed {output name} {
    set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output]
    if {[llength $matches] != 2} {
        fail "ngspice printed [expr {[llength $matches] / 2}] values of $name, not one"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        fail "$name = '$value' is not a number"
    }
    return $value
}

# Frontend

# Thresholds and gains from a DC sweep of the frontend bench's own circuit (ladder and frontend on
# the reference impedance, the real bias, the comparator array as load, CLKC held low), then the
# gain and -3 dB bandwidth of preamplifier 5 from an AC run at its crossing, as that bench does.
proc gunsol::model::frontend {directory} {
    variable root
    variable comparators
    set deck [file join $directory frontend.sp]
    set text [deck_head "Gunsol model: frontend thresholds, gain and bandwidth"]
    append text [inline [file join $root benches frontend.sp] 1]

    set saved {}
    set differences {}
    for {set k 1} {$k <= $comparators} {incr k} {
        lappend saved v(cp$k) v(cn$k)
        lappend differences d$k
        append lets "let d$k = v(cp$k) - v(cn$k)\n"
    }
    append text ".control\n" \
        "save $saved\n" \
        "dc vdiff -0.45 0.45 5m\n" \
        $lets \
        "set wr_singlescale\nset wr_vecnames\n" \
        "wrdata frontend_dc.txt $differences\n" \
        "meas dc crossing when v(cp8)=v(cn8) > /dev/null\n" \
        "let crossing_v = crossing\nprint crossing_v\n" \
        "alter vdiff dc = \$&crossing\n" \
        "save v(cp8) v(cn8)\nop\n" \
        "let out_cm_v = (v(cp8) + v(cn8)) / 2\nprint out_cm_v\n" \
        "ac dec 100 1e6 1e10\n" \
        "let gdb = db(v(cp8) - v(cn8))\n" \
        "meas ac gain_at_1mhz find gdb at=1e6 > /dev/null\n" \
        "let g3 = gain_at_1mhz - 3\n" \
        "meas ac corner when gdb=\$&g3 fall=1 > /dev/null\n" \
        "let ac_gain_db = gain_at_1mhz\nprint ac_gain_db\n" \
        "let bandwidth_hz = corner\nprint bandwidth_hz\n" \
        "quit\n.endc\n.end\n"
    write_file $deck $text
    set output [ngspice $directory $deck]

    set result [sweep_thresholds [file join $directory frontend_dc.txt]]
    dict set result out_cm [printed $output out_cm_v]
    dict set result gain_db [printed $output ac_gain_db]
    dict set result bandwidth_hz [printed $output bandwidth_hz]

    # The AC point must be the crossing that the sweep gives
    set crossing [printed $output crossing_v]
    if {abs($crossing - [lindex [dict get $result thresholds] 7]) > 0.5e-3} {
        fail "ngspice placed crossing 8 at $crossing V, the sweep at [lindex [dict get $result thresholds] 7] V"
    }
    return $result
}

# Sweep record: the input, then d1 to d15, the differential inputs of the comparators
proc gunsol::model::sweep_thresholds {path} {
    variable comparators
    set lines [split [string trim [read_file $path]] \n]
    set names [lindex $lines 0]
    if {[llength $names] != $comparators + 1 || [lindex $names 1] ne "d1"} {
        fail "sweep record $path has the columns '$names'"
    }
    set columns [lrepeat [expr {$comparators + 1}] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $comparators + 1} {
            fail "sweep record $path has a line of [llength $line] fields"
        }
        set i 0
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "sweep record $path holds '$value'"
            }
            lset columns $i [linsert [lindex $columns $i] end $value]
            incr i
        }
    }
    set input [lindex $columns 0]
    set thresholds {}
    set gains {}
    for {set k 1} {$k <= $comparators} {incr k} {
        set crossing [zero_crossing $input [lindex $columns $k] "comparator $k"]
        lappend thresholds $crossing
        lappend gains [slope $input [lindex $columns $k] $crossing 5e-3 "comparator $k"]
    }
    return [dict create thresholds $thresholds gains $gains]
}

# The one rising zero crossing of a swept difference
proc gunsol::model::zero_crossing {input values what} {
    set found {}
    set previous_x [lindex $input 0]
    set previous_y [lindex $values 0]
    foreach x [lrange $input 1 end] y [lrange $values 1 end] {
        if {($previous_y < 0) != ($y < 0)} {
            if {$y < $previous_y} {
                fail "$what falls through zero at $x V"
            }
            lappend found [expr {$previous_x - $previous_y * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    if {[llength $found] != 1} {
        fail "$what crosses zero [llength $found] times in the sweep, not once"
    }
    return [lindex $found 0]
}

# Slope of a swept value between x - half and x + half
proc gunsol::model::slope {input values x half what} {
    if {$x - $half < [lindex $input 0] || $x + $half > [lindex $input end]} {
        fail "$what: the sweep does not reach $half V either side of $x V"
    }
    set high [gunsol::value_at $input $values [expr {$x + $half}]]
    set low [gunsol::value_at $input $values [expr {$x - $half}]]
    set result [expr {($high - $low) / (2.0 * $half)}]
    if {$result <= 0} {
        fail "$what has a gain of $result"
    }
    return $result
}

# Comparator offsets

# Trip point of every comparator of the extracted array at its own input, clocked through
# gunsol_clkgen at 200 MS/s with the inputs at the frontend's output common mode through 100 Ohm.
# Each stage gives every comparator an ascending staircase of points across its interval, one
# decision a cycle after two priming decisions below it, and the next stage searches between the
# last point that read 0 and the first that read 1. Three stages of nine points narrow 60 mV to
# 0.06 mV. Ascending points leave each decision after a lower one, as on the ramp.
namespace eval gunsol::model {
    variable period 5e-9
    variable first_edge 1e-9
    variable stage_points 9
    variable stages 3
    variable search_half 0.03
}

proc gunsol::model::offsets {directory out_cm} {
    variable comparators
    variable stage_points
    variable stages
    variable search_half
    set intervals [lrepeat $comparators [list -$search_half $search_half]]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set points {}
        foreach interval $intervals {
            lassign $interval low high
            set spacing [expr {($high - $low) / ($stage_points + 1)}]
            set staircase {}
            for {set i 0} {$i <= $stage_points + 1} {incr i} {
                lappend staircase [expr {$low + $i * $spacing}]
            }
            lappend points $staircase
        }
        set decisions [offset_stage $directory $stage $out_cm $points]
        set next {}
        for {set k 1} {$k <= $comparators} {incr k} {
            set staircase [lindex $points $k-1]
            lappend next [narrow $staircase [lindex $decisions $k-1] $stage "comparator $k"]
        }
        set intervals $next
    }
    set result {}
    foreach interval $intervals {
        lappend result [expr {([lindex $interval 0] + [lindex $interval 1]) / 2.0}]
    }
    return $result
}

# Interval after one stage. The staircase holds the interval's ends and the points between, and
# decisions the comparator's output at the inner points. Within a few tens of microvolts of the trip
# the previous decision can still tip the next one, so the interval runs from the point below the
# first 1 to the point above the last 0. Such a region wider than 1 mV fails, and so does a first
# stage whose assumed ends (0 below, 1 above) do not hold, which is a trip outside the search range.
proc gunsol::model::narrow {staircase decisions stage what} {
    set inner [lrange $staircase 1 end-1]
    if {[llength $decisions] != [llength $inner]} {
        fail "$what: [llength $decisions] decisions for [llength $inner] points"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            fail "$what: decision '$decision' is neither 0 nor 1"
        }
    }
    set first [lsearch -exact $decisions 1]
    set last [lsearch -exact -all $decisions 0]
    set last [expr {[llength $last] ? [lindex $last end] : -1}]
    if {$stage == 1 && ($first <= 0 || $last == [llength $decisions] - 1)} {
        fail "$what trips outside the search range ([lindex $staircase 0] to [lindex $staircase end] V, decisions $decisions)"
    }
    if {$first < 0} {
        return [lrange $staircase end-1 end]
    }
    if {$last > $first && [lindex $inner $last] - [lindex $inner $first] > 1e-3} {
        fail "$what: decisions of stage $stage change back over more than 1 mV ($decisions)"
    }
    set high [expr {max($first, $last + 1) + 1}]
    return [list [lindex $staircase $first] [lindex $staircase $high]]
}

# One staircase run. Returns, for each comparator, the decisions at its inner points.
proc gunsol::model::offset_stage {directory stage out_cm points} {
    variable comparators
    variable period
    variable first_edge
    variable stage_points
    set vddd [environment SIGNOFF_VDDD]
    set deck [file join $directory offsets_$stage.sp]
    set text [deck_head "Gunsol model: comparator trip points, stage $stage"]
    append text [format {
.param vcm = %.6f
.param period = %g
.param first_edge = %g

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* CLK at the macro input, through the clock gate with PD low
vclk clk_source 0 pulse(0 {vddd} {first_edge} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50
xclkgen clk vdda clkc vdda 0 gunsol_clkgen
} $out_cm $period $first_edge]

    # Every input changes 1.5 ns before its edge, in the reset phase
    set saved {}
    for {set k 1} {$k <= $comparators} {incr k} {
        set staircase [lindex $points $k-1]
        set values [list [lindex $staircase 0] [lindex $staircase 0]]
        lappend values {*}[lrange $staircase 1 end-1]
        set pwl [list 0 [lindex $values 0]]
        for {set n 1} {$n < [llength $values]} {incr n} {
            set change [expr {$first_edge + $n * $period - 1.5e-9}]
            lappend pwl [format %.4e $change] [format %.6e [lindex $values $n-1]] \
                [format %.4e [expr {$change + 100e-12}]] [format %.6e [lindex $values $n]]
        }
        append text "vtrial$k trial$k 0 pwl($pwl)\n" \
            "bpos$k pos$k 0 v = {vcm} + 0.5 * v(trial$k)\n" \
            "bneg$k neg$k 0 v = {vcm} - 0.5 * v(trial$k)\n" \
            "rcp$k pos$k cp$k 100\nrcn$k neg$k cn$k 100\n"
        lappend saved v(t$k)
        lappend names t$k
        append lets "let t$k = v(t$k)\n"
    }
    set edges [expr {$stage_points + 2}]
    set stop [expr {$first_edge + ($edges - 1) * $period + 4.5e-9}]
    append text {
xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 clkc
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 vddd 0 gunsol_comparator_array
}
    # The trip search steps the input by 0.6 mV, where a 100 ps maximum step makes decisions
    # change back at ff_hot, so this deck keeps the comparator benches' 10 ps.
    append text ".control\nsave $saved\n" \
        [format "tran 2p %.4e 0 10p\n" $stop] \
        $lets \
        "set wr_singlescale\nset wr_vecnames\n" \
        "wrdata offsets_$stage.txt $names\n" \
        "quit\n.endc\n.end\n"
    write_file $deck $text
    ngspice $directory $deck

    # Decisions read 4.5 ns after each trial edge, just before the next edge can move T
    set record [gunsol::read_record [file join $directory offsets_$stage.txt]]
    set times [gunsol::column $record time]
    set result {}
    for {set k 1} {$k <= $comparators} {incr k} {
        set values [gunsol::column $record t$k]
        set decisions {}
        for {set n 2} {$n < $edges} {incr n} {
            set t [expr {$first_edge + $n * $period + 4.5e-9}]
            lappend decisions [expr {[gunsol::value_at $times $values $t] > $vddd / 2.0}]
        }
        lappend result $decisions
    }
    return $result
}

# Parameters and model runs

# Block simulations at the signoff corner, in the bench's run folder
proc gunsol::model::block_parameters {directory} {
    set result [frontend $directory]
    dict set result offsets [offsets $directory [dict get $result out_cm]]
    return $result
}

proc gunsol::model::write_parameters {path parameters} {
    variable comparators
    set text "# Gunsol model parameters at corner [environment SIGNOFF_CORNER], written by model/model_lib.tcl\n"
    append text "# from the frontend DC sweep and AC run and the comparator trip search of the same run\n"
    append text [format "bandwidth_hz %.6e\n" [dict get $parameters bandwidth_hz]]
    for {set k 1} {$k <= $comparators} {incr k} {
        append text [format "threshold %d %.9f\n" $k [lindex [dict get $parameters thresholds] $k-1]]
        append text [format "gain %d %.6f\n" $k [lindex [dict get $parameters gains] $k-1]]
        append text [format "offset %d %.9f\n" $k [lindex [dict get $parameters offsets] $k-1]]
    }
    write_file $path $text
}

# Transitions at the converter input that the parameters give directly
proc gunsol::model::parameter_transitions {parameters} {
    set result {}
    foreach threshold [dict get $parameters thresholds] gain [dict get $parameters gains] \
        offset [dict get $parameters offsets] {
        lappend result [expr {$threshold + $offset / $gain}]
    }
    return $result
}

# Functional models of the kit's cells, for the encoder's clock gate
proc gunsol::model::kit_models {} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    return [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
}

# Compiles the model and its testbench once into the folder
proc gunsol::model::compile {directory} {
    variable root
    set image [file join $directory gunsol_model.vvp]
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $image [file join $root rtl gunsol_model.sv] \
            [file join $root rtl gunsol_encoder.sv] [file join $root benches model_tb.sv] \
            {*}[gunsol::model::kit_models] 2>@1
    } message]} {
        fail "iverilog failed: $message"
    }
    return $image
}

# One model run; returns the record's path. Plusargs go to the testbench as given.
proc gunsol::model::simulate {directory name parameter_file arguments} {
    set image [file join $directory gunsol_model.vvp]
    if {![file exists $image]} {
        compile $directory
    }
    set record [file join $directory $name.txt]
    file delete $record
    set plusargs [list +record=$record]
    if {$parameter_file ne ""} {
        lappend plusargs +gunsol_params=$parameter_file
    }
    foreach {key value} $arguments {
        lappend plusargs +$key=$value
    }
    set log [file join $directory $name.log]
    set status [catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]
    set reported {}
    regexp -line {(?i)^\s*(FATAL|ERROR).*$} [read_file $log] reported
    if {$status || $reported ne ""} {
        fail "the model run $name failed (see $log): [string trim $reported] $message"
    }
    return $record
}

# Sine test: near-Nyquist, 0.95 of full scale, coherent at 200 MS/s
namespace eval gunsol::model {
    variable sine_samples 4096
    variable sine_cycles 1991
    variable sine_amplitude 0.38
}

proc gunsol::model::sine_sndr {directory parameter_file} {
    variable sine_samples
    variable sine_cycles
    variable sine_amplitude
    set record [simulate $directory model_sine $parameter_file [list stimulus sine \
        samples $sine_samples cycles $sine_cycles amplitude $sine_amplitude fclk_mhz 200]]
    lassign [read_samples $record] vins codes
    if {[llength $codes] != $sine_samples} {
        fail "the sine record holds [llength $codes] samples, not $sine_samples"
    }
    return [sndr_db $codes $sine_cycles]
}

# Body of a bench script; any error ends it with exit code 1
proc gunsol::model::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr $message
        exit 1
    }
}

# Transitions

# Transitions of a ramp sampled at step centres, from the code histogram: transition k sits at the
# step boundary below the first sample counted at code k or above, so it is placed within half a step.
proc gunsol::model::ramp_transitions {codes first_centre step} {
    set count [llength $codes]
    set below [lrepeat 16 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            fail "'$code' is not a code from 0 to 15"
        }
        for {set k [expr {$code + 1}]} {$k <= 15} {incr k} {
            lset below $k [expr {[lindex $below $k] + 1}]
        }
    }
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        set samples [lindex $below $k]
        if {$samples == 0 || $samples == $count} {
            fail "transition $k lies outside the ramp"
        }
        lappend result [expr {$first_centre + ($samples - 0.5) * $step}]
    }
    return $result
}

# Largest difference between two lists of fifteen transitions
proc gunsol::model::transition_error {model transistor} {
    if {[llength $model] != 15 || [llength $transistor] != 15} {
        fail "transition lists of [llength $model] and [llength $transistor] values, not 15"
    }
    set worst 0.0
    foreach a $model b $transistor {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            fail "transition '$a' or '$b' is not a number"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc gunsol::model::write_transitions {path model transistor} {
    set text "k model_mv transistor_mv\n"
    set k 0
    foreach a $model b $transistor {
        incr k
        append text [format "%d %.3f %.3f\n" $k [expr {1000 * $a}] [expr {1000 * $b}]]
    }
    write_file $path $text
}

# Model ramp in 0.1 mV steps over the full scale
namespace eval gunsol::model {
    variable fine_step 0.0001
}

proc gunsol::model::model_transitions {directory parameter_file} {
    variable fine_step
    set first [expr {-0.4 + $fine_step / 2}]
    set samples [expr {int(round(0.8 / $fine_step))}]
    set record [simulate $directory model_ramp $parameter_file [list stimulus ramp samples $samples \
        ramp_start $first ramp_step $fine_step fclk_mhz 200]]
    lassign [read_samples $record] vins codes
    if {[llength $codes] != $samples} {
        fail "the model ramp holds [llength $codes] samples, not $samples"
    }
    check_ramp_inputs $vins $first $fine_step
    return [ramp_transitions $codes $first $fine_step]
}

# A ramp record whose inputs are not the step centres would place every transition wrong
proc gunsol::model::check_ramp_inputs {vins first step} {
    set i 0
    foreach vin $vins {
        if {abs($vin - ($first + $i * $step)) > 0.1e-3} {
            fail "ramp sample $i is at $vin V, not at its step centre [expr {$first + $i * $step}] V"
        }
        incr i
    }
}

# Transistor ramp: the deck of the ramp bench, through this run's corner header and cells
proc gunsol::model::transistor_transitions {directory} {
    variable root
    variable ramp_first_centre
    variable ramp_step
    set deck [file join $directory ramp.sp]
    set text [deck_head "Gunsol agreement: the ramp bench's 256-step ramp on transistors"]
    append text [inline [file join $root benches ramp.sp]]
    write_file $deck $text
    ngspice $directory $deck

    set record [gunsol::read_record [file join $directory ramp.txt]]
    set vins {}
    set codes {}
    foreach sample [gunsol::samples $record] {
        lappend vins [lindex $sample 1]
        lappend codes [lindex $sample 2]
    }
    if {[llength $codes] < 256} {
        fail "the ramp record holds [llength $codes] samples, not 256"
    }
    set vins [lrange $vins 0 255]
    set codes [lrange $codes 0 255]
    check_ramp_inputs $vins $ramp_first_centre $ramp_step
    return [ramp_transitions $codes $ramp_first_centre $ramp_step]
}
