# Synthetic converter records shared by the tests

# Synthetic record: CLK of 5 ns with its first rising edge at 1.025 ns, halfway between two points of
# a 50 ps grid, so that each edge crosses VDDD/2 exactly on time. D changes 25 ps after each edge to
# the code of the sample three edges back. code_of gives the code of sample n from its input, and
# columns adds named columns, each a command of the time.
proc write_record {path cycles vin_of code_of {columns {}}} {
    set codes {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend codes [{*}$code_of $n [{*}$vin_of [edge_time $n]]]
    }
    set handle [open $path w]
    puts $handle " time v(clk) vin d3 d2 d1 d0 [dict keys $columns]"
    for {set i 0} {$i <= 100 * $cycles + 20} {incr i} {
        set t [expr {$i * 50e-12}]
        set since [expr {$i * 50 - 1025}]
        set clk [expr {($since > 0 && $since % 5000 < 2500) ? 1.8 : 0.0}]
        set index [expr {$since > 0 ? $since / 5000 : -1}]
        set code 0
        if {$index >= 3} {
            set code [lindex $codes [expr {$index - 3}]]
        }
        set line [format "%.6e %.4f %.6f %d %d %d %d" $t $clk [{*}$vin_of $t] \
            [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
        foreach value_of [dict values $columns] {
            append line [format " %.6g" [{*}$value_of $t]]
        }
        puts $handle $line
    }
    close $handle
    return $path
}

proc edge_time {n} {
    return [expr {1.025e-9 + $n * 5e-9}]
}

# Stimuli
proc ideal {n vin} {
    return [gunsol::ideal_code $vin]
}
proc ramp {t} {
    set step [expr {int(floor(($t - 1e-9 + 2.5e-9) / 5e-9))}]
    set step [expr {min(255, max(0, $step))}]
    return [expr {-0.4 + ($step + 0.5) * 0.8 / 256}]
}
proc sine {t} {
    return [expr {0.95 * 0.4 * sin(2 * acos(-1) * 96.875e6 * $t)}]
}

# Ramp whose transitions are moved: list of {transition shift in steps}
proc shifted_ramp {shifts n vin} {
    set thresholds {}
    for {set k 1} {$k <= 15} {incr k} {
        set threshold [expr {-0.35 + 0.05 * ($k - 1)}]
        foreach {transition shift} $shifts {
            if {$transition == $k} {
                set threshold [expr {$threshold + $shift * 0.8 / 256}]
            }
        }
        lappend thresholds $threshold
    }
    set code 0
    foreach threshold $thresholds {
        if {$vin > $threshold} {
            incr code
        }
    }
    return $code
}

proc sine_late {delay errors n vin} {
    set code [gunsol::ideal_code [sine [expr {[edge_time $n] - $delay}]]]
    foreach {sample offset} $errors {
        if {$n == $sample} {
            set code [expr {$code + $offset}]
        }
    }
    return $code
}

# Wake: PD released at 20.02 ns, input at the centre of code 10, codes right from sample first on
proc released {t} {
    return [expr {$t < 20.02e-9 ? 1.8 : 0.0}]
}
proc centre10 {t} {
    return 0.125
}
proc awake_from {first gaps n vin} {
    if {$n < $first || $n in $gaps} {
        return 0
    }
    return 10
}
