# Record named on the command line, or the bench's own in its run folder
proc record_path {name} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "gunsol post: no record given and SIGNOFF_DIR is not set"
        exit 1
    }
    return [file join $env(SIGNOFF_DIR) $name]
}
