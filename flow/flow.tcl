#!/usr/bin/env tclsh
# Encoder through the kit's stock flow, then its slack and route figures
source [file join [file dirname [info script]] flow_report.tcl]

set root [pwd]
set work [file join $root build flow]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

# fresh run, two threads
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work GUNSOL_ROOT=$root NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    puts stderr "flow: the stock flow failed, see $log"
    exit 1
}

if {[catch {gunsol::flow::figures $work} figures]} {
    puts stderr "flow: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
