# Prints start_ns and its parts from the bias_start records of one run
source [file join [file dirname [info script]] bias_start_lib.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {bias_start::figures $folder} figures]} {
    puts stderr "bias_start: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
