# Model bench: block simulations at the corner, then SNDR of the model with a near-Nyquist sine
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

gunsol::model::run {
    set directory [gunsol::model::environment SIGNOFF_DIR]
    lassign [gunsol::model::parameters_here $directory] parameters parameter_file
    set sndr [gunsol::model::sine_sndr $directory $parameter_file]

    set worst_offset 0.0
    foreach offset [dict get $parameters offsets] gain [dict get $parameters gains] {
        set worst_offset [expr {max($worst_offset, abs($offset / $gain))}]
    }
    set worst_threshold 0.0
    set k 0
    foreach threshold [dict get $parameters thresholds] {
        incr k
        set worst_threshold [expr {max($worst_threshold, abs($threshold - (-0.40 + 0.05 * $k)))}]
    }
}
puts [format "gain_db = %.4f" [dict get $parameters gain_db]]
puts [format "bw_mhz = %.2f" [expr {[dict get $parameters bandwidth_hz] / 1e6}]]
puts [format "threshold_error_mv = %.4f" [expr {1000 * $worst_threshold}]]
puts [format "input_offset_mv = %.4f" [expr {1000 * $worst_offset}]]
puts [format "sndr_db = %.2f" $sndr]
