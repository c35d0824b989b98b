# Tests of the model's measurements: SNDR, ramp transitions, agreement, and the model itself in Icarus
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_lib.tcl]
set scratch [makeDirectory model_records]

# Quantizer with thresholds T1 to T15
proc ideal_thresholds {} {
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend result [expr {-0.40 + 0.05 * $k}]
    }
    return $result
}

proc quantize {vin thresholds} {
    set code 0
    foreach threshold $thresholds {
        incr code [expr {$vin > $threshold}]
    }
    return $code
}

proc moved {thresholds k shift} {
    lset thresholds $k-1 [expr {[lindex $thresholds $k-1] + $shift}]
    return $thresholds
}

proc sine_codes {thresholds {samples 4096} {cycles 1991} {amplitude 0.38}} {
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        lappend codes [quantize [expr {$amplitude * sin(2 * acos(-1) * $cycles * $n / $samples)}] $thresholds]
    }
    return $codes
}

# Codes of the 256-step transistor ramp for the given transitions
proc ramp_codes {thresholds} {
    set codes {}
    for {set i 0} {$i < 256} {incr i} {
        lappend codes [quantize [expr {$gunsol::model::ramp_first_centre + $i * $gunsol::model::ramp_step}] $thresholds]
    }
    return $codes
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc model_parameters {name thresholds offsets gains bandwidth} {
    set text "bandwidth_hz $bandwidth\n"
    for {set k 1} {$k <= 15} {incr k} {
        append text "threshold $k [lindex $thresholds $k-1]\n"
        append text "offset $k [lindex $offsets $k-1]\n"
        append text "gain $k [lindex $gains $k-1]\n"
    }
    return [write_text $name $text]
}

# SNDR

test sndr-ideal {an ideal 4-bit quantizer of the near-Nyquist sine reads 26.0 dB} -body {
    set sndr [gunsol::model::sndr_db [sine_codes [ideal_thresholds]] 1991]
    expr {abs($sndr - 26.0) < 0.2}
} -result 1

test sndr-two-tones {a second tone at a tenth of the amplitude reads 20 dB} -body {
    set values {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend values [expr {sin(2 * acos(-1) * 301 * $n / 1024) + 0.1 * cos(2 * acos(-1) * 77 * $n / 1024)}]
    }
    format %.3f [gunsol::model::sndr_db $values 301]
} -result 20.000

test sndr-bin {the signal is the named bin, not the larger tone} -body {
    set values {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend values [expr {sin(2 * acos(-1) * 301 * $n / 1024) + 0.1 * cos(2 * acos(-1) * 77 * $n / 1024)}]
    }
    format %.3f [gunsol::model::sndr_db $values 77]
} -result -20.000

test sndr-moved-up {a threshold 1 LSB high reads lower than the ideal quantizer} -body {
    set ideal [gunsol::model::sndr_db [sine_codes [ideal_thresholds]] 1991]
    set moved [gunsol::model::sndr_db [sine_codes [moved [ideal_thresholds] 8 0.05]] 1991]
    expr {$moved < $ideal - 0.3}
} -result 1

test sndr-moved-down {a threshold 1 LSB low reads lower than the ideal quantizer} -body {
    set ideal [gunsol::model::sndr_db [sine_codes [ideal_thresholds]] 1991]
    set moved [gunsol::model::sndr_db [sine_codes [moved [ideal_thresholds] 3 -0.05]] 1991]
    expr {$moved < $ideal - 0.3}
} -result 1

test sndr-constant {a record with no signal fails} -body {
    gunsol::model::sndr_db [lrepeat 4096 7] 1991
} -returnCodes error -match glob -result {*no signal*}

test sndr-bin-range {a signal bin past half the record fails} -body {
    gunsol::model::sndr_db [sine_codes [ideal_thresholds]] 2048
} -returnCodes error -match glob -result {*signal bin*}

# Model records

test record-read {a record reads back as inputs and codes} -body {
    gunsol::model::read_samples [write_text good.txt "vin code\n-0.1 5\n0.2 12\n"]
} -result {{-0.1 0.2} {5 12}}

test record-missing {a missing record fails} -body {
    gunsol::model::read_samples [file join $scratch none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test record-header {a record without its header fails} -body {
    gunsol::model::read_samples [write_text headless.txt "-0.1 5\n0.2 12\n"]
} -returnCodes error -match glob -result {*header*}

test record-empty {a record with a header alone fails} -body {
    gunsol::model::read_samples [write_text empty.txt "vin code\n"]
} -returnCodes error -match glob -result {*no samples*}

test record-code {a code outside 0 to 15 fails} -body {
    gunsol::model::read_samples [write_text wide.txt "vin code\n-0.1 5\n0.2 16\n"]
} -returnCodes error -match glob -result {*line 3*}

test record-garbled {a garbled line fails} -body {
    gunsol::model::read_samples [write_text garbled.txt "vin code\n-0.1 5\n0.2x 12\n"]
} -returnCodes error -match glob -result {*line 3*}

test record-truncated {a line cut short fails} -body {
    gunsol::model::read_samples [write_text short.txt "vin code\n-0.1 5\n0.2\n"]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

# Ramp transitions and agreement

test transitions-known {transitions are placed at the step boundary below the first higher code} -body {
    set thresholds [ideal_thresholds]
    set thresholds [moved $thresholds 1 0.004]
    set transitions [gunsol::model::ramp_transitions [ramp_codes $thresholds] \
        $gunsol::model::ramp_first_centre $gunsol::model::ramp_step]
    list [format %.6f [lindex $transitions 0]] [format %.6f [lindex $transitions 7]]
} -result {-0.346875 0.000000}

test transitions-outside {a ramp that never reaches code 15 fails} -body {
    gunsol::model::ramp_transitions [ramp_codes [moved [ideal_thresholds] 15 0.1]] -0.39844 0.003125
} -returnCodes error -match glob -result {*transition 15 lies outside*}

test transitions-garbled {a code that is not a number fails} -body {
    gunsol::model::ramp_transitions [lreplace [ramp_codes [ideal_thresholds]] 9 9 x] -0.39844 0.003125
} -returnCodes error -match glob -result {*'x' is not a code*}

# True transitions at several positions on the 3.125 mV grid; the model's lists are exact
proc agreement {position shift k} {
    set true {}
    foreach threshold [ideal_thresholds] {
        lappend true [expr {$threshold + $position * 0.003125 + 0.0002}]
    }
    set transistor [gunsol::model::ramp_transitions [ramp_codes $true] \
        $gunsol::model::ramp_first_centre $gunsol::model::ramp_step]
    set model [moved $true $k $shift]
    return [expr {1000 * [gunsol::model::transition_error $model $transistor]}]
}

test agreement-apart {transitions 12 mV apart read above 10 mV at every grid position, either way} -body {
    set low {}
    foreach position {0.0 0.2 0.45 0.7 0.9} {
        foreach shift {0.012 -0.012} k {4 11} {
            set error [agreement $position $shift $k]
            if {$error <= 10} {
                lappend low "$position $shift: $error"
            }
        }
    }
    set low
} -result {}

test agreement-equal {equal transitions read under 2 mV at every grid position} -body {
    set high {}
    foreach position {0.0 0.2 0.45 0.7 0.9} {
        set error [agreement $position 0.0 1]
        if {$error >= 2} {
            lappend high "$position: $error"
        }
    }
    set high
} -result {}

test agreement-worst {the largest difference is found whichever list holds the larger value} -body {
    set a [ideal_thresholds]
    set b [moved [moved $a 2 0.003] 9 -0.007]
    list [format %.4f [gunsol::model::transition_error $a $b]] [format %.4f [gunsol::model::transition_error $b $a]]
} -result {0.0070 0.0070}

test agreement-short {a list of fourteen transitions fails} -body {
    gunsol::model::transition_error [lrange [ideal_thresholds] 1 end] [ideal_thresholds]
} -returnCodes error -match glob -result {*not 15*}

# The model in Icarus

set icarus [makeDirectory model_icarus]
set flat [lrepeat 15 0.0]
set unity [lrepeat 15 1.0]

test model-ideal {without parameters the model is the ideal quantizer, three edges late} -body {
    set record [gunsol::model::simulate $icarus ideal "" {stimulus sine samples 512 cycles 249 amplitude 0.38}]
    lassign [gunsol::model::read_samples $record] vins codes
    set wrong 0
    foreach vin $vins code $codes {
        incr wrong [expr {$code != [quantize $vin [ideal_thresholds]]}]
    }
    list [llength $codes] $wrong
} -result {512 0}

test model-offset {an offset at the comparator input moves the transition by offset over gain} -body {
    set path [model_parameters offset.par [ideal_thresholds] [lreplace $flat 7 7 0.028] \
        [lreplace $unity 7 7 2.8] 1e12]
    set transitions [gunsol::model::model_transitions $icarus $path]
    list [format %.4f [lindex $transitions 7]] [format %.4f [lindex $transitions 6]]
} -result {0.0100 -0.0500}

test model-pole {a pole at the input frequency lowers the sine to 0.71 of its amplitude} -body {
    set path [model_parameters pole.par [ideal_thresholds] $flat $unity 97.265625e6]
    set record [gunsol::model::simulate $icarus pole $path {stimulus sine samples 512 cycles 249 amplitude 0.38}]
    lassign [gunsol::model::read_samples $record] vins codes
    list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -result {2 13}

test model-truncated {a parameter file without all its values stops the model} -body {
    set path [write_text truncated.par "bandwidth_hz 6e8\nthreshold 1 -0.35\n"]
    gunsol::model::simulate $icarus truncated $path {stimulus sine samples 64 cycles 31}
} -returnCodes error -match glob -result {*must give threshold, offset and gain 1 once each*}

foreach {name line} {index "threshold x -0.1" fraction "threshold 3.5 -0.1" number "offset 3 0.1x"
                     short "gain 3" long "gain 3 2.8 1"} {
    test model-garbled-$name "a parameter line '$line' stops the model" -body {
        set path [model_parameters garbled_$name.par [ideal_thresholds] $flat $unity 6e8]
        set handle [open $path a]
        puts $handle $line
        close $handle
        gunsol::model::simulate $icarus garbled_$name $path {stimulus sine samples 64 cycles 31}
    } -returnCodes error -match glob -result {*bad line*}
}

test model-parameters {a whole parameter file is taken} -body {
    set path [model_parameters whole.par [ideal_thresholds] $flat $unity 6e8]
    file exists [gunsol::model::simulate $icarus whole $path {stimulus sine samples 64 cycles 31}]
} -result 1

cleanupTests
