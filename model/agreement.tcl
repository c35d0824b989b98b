# Agreement bench: the model's transitions against the transistor ramp's at the same corner
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

gunsol::model::run {
    set directory [gunsol::model::environment SIGNOFF_DIR]
    lassign [gunsol::model::parameters_here $directory] parameters parameter_file
    set model [gunsol::model::model_transitions $directory $parameter_file]
    set transistor [gunsol::model::transistor_transitions $directory]
    gunsol::model::write_transitions [file join $directory transitions.txt] $model $transistor

    # The fine ramp must land on the parameters' own transitions, or the model run is not this model
    set direct [gunsol::model::parameter_transitions $parameters]
    set ramp_error [gunsol::model::transition_error $model $direct]
    if {$ramp_error > 0.2e-3} {
        gunsol::model::fail "the model ramp is [expr {1000 * $ramp_error}] mV off the parameters' transitions"
    }
    set error [gunsol::model::transition_error $model $transistor]
}
puts [format "transition_error_mv = %.3f" [expr {1000 * $error}]]
