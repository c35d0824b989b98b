# Tests of the transient measurements in post/
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root post gunsol_post.tcl]
source [file join $root tests records.tcl]
set scratch [makeDirectory post_records]

proc run_script {name path} {
    global root
    set status [catch {exec tclsh [file join $root post $name.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return "missing $name"
    }
    return $value
}

# Stimuli
proc staircase {t} {
    # code centre k held for five cycles, k = 0..15
    set step [expr {int(floor(($t - 1e-9 + 2.5e-9) / 25e-9))}]
    set step [expr {min(15, max(0, $step))}]
    return [expr {-0.375 + 0.05 * $step}]
}

# Codes with given errors: list of {sample offset}
proc with_errors {errors n vin} {
    set code [gunsol::ideal_code $vin]
    foreach {sample offset} $errors {
        if {$n == $sample} {
            set code [expr {min(15, max(0, $code + $offset))}]
        }
    }
    return $code
}

# Codes bench
test codes-clean {ideal staircase gives no error} -body {
    lassign [run_script codes [write_record $scratch/codes.txt 84 staircase ideal]] status output
    list $status [figure $output code_errors] [figure $output code_samples]
} -result {0 0 80}

test codes-count {two wrong codes count two, one LSB and four LSB alike} -body {
    lassign [run_script codes [write_record $scratch/codes.txt 84 staircase {with_errors {12 1 40 -4}}]] status output
    figure $output code_errors
} -result 2

test codes-short {a record of fewer than 80 conversions fails} -body {
    lassign [run_script codes [write_record $scratch/codes.txt 40 staircase ideal]] status output
    list $status [string match "*not 80*" $output]
} -result {1 1}

# Ramp bench
test ramp-ideal {ideal ramp has zero DNL and INL} -body {
    lassign [run_script ramp [write_record $scratch/ramp.txt 260 ramp ideal]] status output
    list $status [figure $output dnl_lsb] [figure $output inl_lsb]
} -result {0 0.0000 0.0000}

test ramp-known {transition 6 half an LSB late gives DNL 0.5 and INL 0.5} -body {
    lassign [run_script ramp [write_record $scratch/ramp.txt 260 ramp {shifted_ramp {6 8}}]] status output
    list [figure $output dnl_lsb] [figure $output inl_lsb]
} -result {0.5000 0.5000}

test ramp-sign {transition 6 a quarter LSB early gives DNL 0.25 and INL 0.25} -body {
    lassign [run_script ramp [write_record $scratch/ramp.txt 260 ramp {shifted_ramp {6 -4}}]] status output
    list [figure $output dnl_lsb] [figure $output inl_lsb]
} -result {0.2500 0.2500}

test ramp-worst-first {larger error on the lower transition} -body {
    lassign [run_script ramp [write_record $scratch/ramp.txt 260 ramp {shifted_ramp {3 12 10 4}}]] status output
    list [figure $output dnl_lsb] [figure $output inl_lsb]
} -result {0.7500 0.7500}

test ramp-worst-last {larger error on the upper transition} -body {
    lassign [run_script ramp [write_record $scratch/ramp.txt 260 ramp {shifted_ramp {3 4 10 12}}]] status output
    list [figure $output dnl_lsb] [figure $output inl_lsb]
} -result {0.7500 0.7500}

proc ramp_codes {shifts} {
    set codes {}
    for {set n 0} {$n < 256} {incr n} {
        lappend codes [shifted_ramp $shifts $n [expr {-0.4 + ($n + 0.5) * 0.8 / 256}]]
    }
    return $codes
}

proc formatted {values} {
    set result {}
    foreach value $values {
        lappend result [format %.4f [expr {$value == 0 ? 0.0 : $value}]]
    }
    return $result
}

test ramp-by-code {transition 6 half an LSB late: code 5 wide, code 6 narrow, transition 6 late} -body {
    set linearity [gunsol::ramp_linearity_by_code [ramp_codes {6 8}]]
    list [formatted [dict get $linearity dnl]] [formatted [dict get $linearity inl]]
} -result [list [formatted {0 0 0 0 0.5 -0.5 0 0 0 0 0 0 0 0}] [formatted {0 0 0 0 0 0.5 0 0 0 0 0 0 0 0 0}]]

test ramp-by-code-early {transition 11 a quarter LSB early gives negative INL there} -body {
    set linearity [gunsol::ramp_linearity_by_code [ramp_codes {11 -4}]]
    list [formatted [lrange [dict get $linearity dnl] 9 10]] [formatted [lindex [dict get $linearity inl] 10]]
} -result {{-0.2500 0.2500} -0.2500}

test endpoint-short {fourteen transitions fail} -body {
    list [catch {gunsol::endpoint_linearity {1 2 3 4 5 6 7 8 9 10 11 12 13 14}} message] $message
} -result {1 {gunsol post: the end-point fit needs 15 transitions, not 14}}

test endpoint-garbled {a transition that is not a number fails} -body {
    catch {gunsol::endpoint_linearity {1 2 3 4 5 6 7 8 9 x 11 12 13 14 15}}
} -result 1

# Sine bench
test sine-clean {ideal codes of a sine sampled 150 ps late fit with no error and a positive delay} -body {
    lassign [run_script sine [write_record $scratch/sine.txt 70 sine {sine_late 150e-12 {}}]] status output
    set delay [figure $output fitted_delay_ps]
    list $status [figure $output max_error_lsb] [expr {abs($delay - 150) <= 20}]
} -result {0 0 1}

test sine-three {one code 3 LSB off reads 3} -body {
    lassign [run_script sine [write_record $scratch/sine.txt 70 sine {sine_late 0 {33 3}}]] status output
    figure $output max_error_lsb
} -result 3

test sine-worst-first {3 LSB early in the record and 2 LSB late reads 3} -body {
    lassign [run_script sine [write_record $scratch/sine.txt 70 sine {sine_late 0 {10 -3 40 2}}]] status output
    figure $output max_error_lsb
} -result 3

test sine-worst-last {2 LSB early in the record and 3 LSB late reads 3} -body {
    lassign [run_script sine [write_record $scratch/sine.txt 70 sine {sine_late 0 {10 2 40 -3}}]] status output
    figure $output max_error_lsb
} -result 3

# Wake bench
test wake-known {correct from the sample at edge 8 on} -body {
    # the code of edge 8 reaches D at edge 11 (56.025 ns), 36 ns after PD fell at 20.025 ns
    lassign [run_script wake [write_record $scratch/wake.txt 40 centre10 {awake_from 8 {}} {pd released}]] status output
    list $status [figure $output wake_ns]
} -result {0 36.00}

test wake-run {a wrong code after six correct ones restarts the count} -body {
    lassign [run_script wake [write_record $scratch/wake.txt 40 centre10 {awake_from 6 {12}} {pd released}]] status output
    figure $output wake_ns
} -result 61.00

test wake-never {no run of 16 correct codes prints a failing figure} -body {
    lassign [run_script wake [write_record $scratch/wake.txt 40 centre10 {awake_from 30 {}} {pd released}]] status output
    figure $output wake_ns
} -result 1e6

# Power-down windows
proc power_down_record {path entry currents {name vdda_current}} {
    set handle [open $path w]
    puts $handle "time pd $name"
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 10e-9}]
        set current [lindex $currents [expr {min([llength $currents] - 1, int($t / 1e-6))}]]
        puts $handle [format "%.6e %.1f %.6e" $t [expr {$t > $entry ? 1.8 : 0.0}] $current]
    }
    close $handle
    return [gunsol::read_record $path]
}

test window-ramp {a ramp averages to its value at the middle of the window} -body {
    format %.6f [gunsol::window_average {0 1 2 3 4} {0 10 20 30 40} 0.5 3.25]
} -result 18.750000

test window-outside {a window past the end of the record fails} -body {
    list [catch {gunsol::window_average {0 1 2} {1 1 1} 1 2.5} message] $message
} -result {1 {gunsol post: window 1 to 2.5 lies outside the record}}

test settled-falling {0.7 uA then 0.5 uA: the early window is the worse} -body {
    # windows 1.0 to 2.0 us and 2.0 to 3.0 us after an entry at 0 s
    set record [power_down_record $scratch/pd.txt 0 {1e-6 0.7e-6 0.5e-6 0.5e-6}]
    lmap value [gunsol::settled_current $record vdda_current 0 1e-6] {format %.2f [expr {$value * 1e6}]}
} -result {0.70 0.50 0.70 0.20}

test settled-rising {0.5 uA then 0.7 uA: the late window is the worse} -body {
    set record [power_down_record $scratch/pd.txt 0 {1e-6 0.5e-6 0.7e-6 0.7e-6}]
    lmap value [gunsol::settled_current $record vdda_current 0 1e-6] {format %.2f [expr {$value * 1e6}]}
} -result {0.50 0.70 0.70 0.20}

test settled-sign {a current out of the pin counts by its magnitude} -body {
    set record [power_down_record $scratch/pd.txt 0 {0 -0.3e-6 0.2e-6 0.2e-6}]
    lmap value [gunsol::settled_current $record vdda_current 0 1e-6] {format %.2f [expr {$value * 1e6}]}
} -result {0.30 0.20 0.30 0.10}

test settled-short {a record that ends inside the late window fails} -body {
    set record [power_down_record $scratch/pd.txt 0 {1e-6 0.7e-6 0.5e-6 0.5e-6}]
    catch {gunsol::settled_current $record vdda_current 0 1.5e-6}
} -result 1

test single-rise-none {a PD that never rises fails} -body {
    set record [power_down_record $scratch/pd.txt 5e-6 {0}]
    list [catch {gunsol::single_rise $record pd 0.9} message] $message
} -result {1 {gunsol post: the record needs exactly one rising edge of pd, it has 0}}

# PD rises 1.25 ns after CLK edge 30 (in CLK high) or 3.75 ns after it (in CLK low); the windows
# are 640 ns long from 792.275 ns and 1432.275 ns
proc pd_at {entry t} {
    return [expr {$t > $entry ? 1.8 : 0.0}]
}
proc two_levels {early late t} {
    return [expr {$t < 1432.275e-9 ? $early : $late}]
}
proc refp_leak {t} {
    return -1.5e-10
}

test pd-known {0.7 uA then 0.5 uA at VDDA and 0.15 nA out of REFP} -body {
    set path [write_record $scratch/pd.txt 420 centre10 ideal \
        {pd {pd_at 152.275e-9} vdda_current {two_levels 0.7e-6 0.5e-6} refp_current refp_leak}]
    lassign [run_script pd $path] status output
    list $status [figure $output idd_early_ua] [figure $output idd_late_ua] [figure $output idd_ua] \
        [figure $output idd_window_diff_ua] [figure $output iref_ua] [expr {[figure $output iref_window_diff_ua] < 1e-9}]
} -result {0 0.7 0.5 0.7 0.2 0.00015 1}

test pd-rising {0.5 uA then 0.7 uA reads 0.7} -body {
    set path [write_record $scratch/pd.txt 420 centre10 ideal \
        {pd {pd_at 152.275e-9} vdda_current {two_levels 0.5e-6 0.7e-6} refp_current refp_leak}]
    lassign [run_script pd $path] status output
    list $status [figure $output idd_early_ua] [figure $output idd_late_ua] [figure $output idd_ua]
} -result {0 0.5 0.7 0.7}

test pd-clk-low {PD rising while CLK is low fails} -body {
    set path [write_record $scratch/pd.txt 420 centre10 ideal \
        {pd {pd_at 154.775e-9} vdda_current {two_levels 0.7e-6 0.5e-6} refp_current refp_leak}]
    lassign [run_script pd $path] status output
    list $status [string match "*CLK is low*" $output]
} -result {1 1}

test pd-short {a record that stops before the late window ends fails} -body {
    set path [write_record $scratch/pd.txt 380 centre10 ideal \
        {pd {pd_at 152.275e-9} vdda_current {two_levels 0.7e-6 0.5e-6} refp_current refp_leak}]
    lassign [run_script pd $path] status output
    list $status [string match "*outside the record*" $output]
} -result {1 1}

test pd-no-reference {a record without the REFP current fails} -body {
    set path [write_record $scratch/pd.txt 420 centre10 ideal \
        {pd {pd_at 152.275e-9} vdda_current {two_levels 0.7e-6 0.5e-6}}]
    lassign [run_script pd $path] status output
    list $status [string match "*no column refp_current*" $output]
} -result {1 1}

# Frontend: PD crosses at 5 ns, so the windows run 0.645 to 1.285 us and 1.285 to 1.925 us, and
# the current changes level over the 10 ns before 1 us
proc frontend_script {entry currents} {
    global scratch
    power_down_record $scratch/frontend_pd.txt $entry $currents supply_current
    lassign [run_script frontend $scratch/frontend_pd.txt] status output
    set figures $status
    foreach name {idd_ua_pd_early idd_ua_pd_late idd_ua_pd idd_ua_pd_window_diff} {
        set value [figure $output $name]
        if {[string is double -strict $value]} {
            set value [format %.2f $value]
        }
        lappend figures $value
    }
    return $figures
}

test frontend-known {0.9 uA for the first microsecond, 0.6 uA after} -body {
    # early window: (0.345 x 0.9 + 0.01 x 0.75 + 0.285 x 0.6) / 0.64 = 0.764 uA
    frontend_script 0 {0.9e-6 0.6e-6}
} -result {0 0.76 0.60 0.76 0.16}

test frontend-rising {0.3 uA then 0.6 uA: the late window is the worse} -body {
    frontend_script 0 {0.3e-6 0.6e-6}
} -result {0 0.44 0.60 0.60 0.16}

test frontend-no-entry {a record whose PD never rises fails} -body {
    lindex [frontend_script 5e-6 {0.9e-6 0.6e-6}] 0
} -result 1

# Bad records
test missing-record {a missing record fails} -body {
    lindex [run_script ramp $scratch/nothing.txt] 0
} -result 1

test garbled-record {a number that does not parse fails} -body {
    set path [write_record $scratch/garbled.txt 84 staircase ideal]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {\n(\S+) } $text "\nx.y3 "]
    close $handle
    lassign [run_script codes $path] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test truncated-record {a short line fails} -body {
    set path [write_record $scratch/truncated.txt 84 staircase ideal]
    set handle [open $path a]
    puts $handle "1e-6 1.8"
    close $handle
    lassign [run_script codes $path] status output
    list $status [string match "*fields*" $output]
} -result {1 1}

test no-pd-edge {a wake record without a PD release fails} -body {
    lindex [run_script wake [write_record $scratch/codes.txt 40 centre10 {awake_from 8 {}} {pd {apply {t {return 1.8}}}}]] 0
} -result 1

cleanupTests
