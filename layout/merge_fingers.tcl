# Parallel fingers of an extracted netlist merged into one device with m and mult, for simulation
#
#   tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes every finger of an interdigitated transistor as a device of its own, which
# makes a transient three times as costly. Fingers with the same model, gate, bulk, width and
# length between the same two nets become one device with m set to their count. Source and
# drain are swapped where a finger lies the other way round, and the junction areas and
# perimeters are averaged, so their sums stay as extracted. Every other line is copied.
#
# The merged device also gets mult, the same count. The kit draws one mismatch sample for each
# device, with a spread of slope / sqrt(w l mult), and multiplies nothing by mult, so a device
# with m = mult = N has the spread of N fingers drawn apart. With m alone, the one draw would
# carry the spread of a single finger over all N, sqrt(N) too wide.

namespace eval merge_fingers {
    variable geometry {ad as pd ps}
}

# Lines of the netlist with continuations joined
proc merge_fingers::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trimright $raw]
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge_fingers::is_mosfet {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# One transistor line as a dict: name d g s b model params
proc merge_fingers::parse_mosfet {line} {
    set words [regexp -all -inline {\S+} $line]
    set nets {}
    set params [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "value of $key is not a number: $line"
            }
            dict set params [string tolower $key] $value
        } elseif {$model eq "" && [is_mosfet $word]} {
            set model $word
        } elseif {$model eq ""} {
            lappend nets $word
        } else {
            error "net after the model: $line"
        }
    }
    if {[llength $nets] != 4} {
        error "transistor without four terminals: $line"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "transistor without $key: $line"
        }
    }
    lassign $nets d g s b
    return [dict create name [lindex $words 0] d $d g $g s $s b $b model $model params $params]
}

# Drain on the net that sorts first, so that fingers lying both ways share a key
proc merge_fingers::oriented {device} {
    if {[string compare [dict get $device d] [dict get $device s]] <= 0} {
        return $device
    }
    set params [dict get $device params]
    foreach {drain source} {ad as pd ps} {
        set value_d [expr {[dict exists $params $drain] ? [dict get $params $drain] : ""}]
        set value_s [expr {[dict exists $params $source] ? [dict get $params $source] : ""}]
        dict unset params $drain
        dict unset params $source
        if {$value_s ne ""} { dict set params $drain $value_s }
        if {$value_d ne ""} { dict set params $source $value_d }
    }
    set drain [dict get $device d]
    dict set device d [dict get $device s]
    dict set device s $drain
    dict set device params $params
    return $device
}

proc merge_fingers::group_key {device} {
    variable geometry
    set params [dict get $device params]
    set other {}
    foreach key [lsort [dict keys $params]] {
        if {$key ni $geometry && $key ni {m mult}} {
            lappend other $key [dict get $params $key]
        }
    }
    return [list [dict get $device model] [dict get $device d] [dict get $device g] \
        [dict get $device s] [dict get $device b] $other]
}

proc merge_fingers::format_number {value} {
    return [format %.6g $value]
}

# The merged netlist as text
proc merge_fingers::merge {text} {
    variable geometry
    set out {}
    set groups [dict create]
    set in_subckt 0
    set seen_subckt 0
    foreach line [logical_lines $text] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        switch -glob -- $first {
            "" - {\**} {
                lappend out [list line $line]
            }
            .subckt {
                set in_subckt 1
                set seen_subckt 1
                lappend out [list line $line]
            }
            .ends {
                set in_subckt 0
                lappend out [list line $line]
            }
            x* {
                set model ""
                foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                    if {[is_mosfet $word]} { set model $word }
                }
                if {$model eq ""} {
                    lappend out [list line $line]
                    continue
                }
                set device [oriented [parse_mosfet $line]]
                set key [group_key $device]
                if {![dict exists $groups $key]} {
                    dict set groups $key {}
                    lappend out [list group $key]
                }
                dict lappend groups $key $device
            }
            c* - r* {
                lappend out [list line $line]
            }
            default {
                error "line not understood: $line"
            }
        }
    }
    if {!$seen_subckt} {
        error "no .subckt in the netlist"
    }
    if {$in_subckt} {
        error "the netlist ends inside a .subckt"
    }

    set text {}
    set merged 0
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        set devices [dict get $groups $value]
        set first [lindex $devices 0]
        set count 0
        set sums [dict create]
        foreach device $devices {
            set params [dict get $device params]
            set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            if {[dict exists $params mult] && [dict get $params mult] != $multiplier} {
                error "mult and m differ on [dict get $device name]"
            }
            set count [expr {$count + $multiplier}]
            foreach key $geometry {
                if {[dict exists $params $key]} {
                    set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                    dict set sums $key [expr {$sum + $multiplier * [dict get $params $key]}]
                }
            }
        }
        set params [dict get $first params]
        dict unset params m
        dict unset params mult
        foreach key $geometry {
            if {[dict exists $sums $key]} {
                dict set params $key [format_number [expr {[dict get $sums $key] / double($count)}]]
            }
        }
        set words [list [dict get $first name] [dict get $first d] [dict get $first g] \
            [dict get $first s] [dict get $first b] [dict get $first model]]
        dict for {key number} $params {
            lappend words $key=$number
        }
        if {$count != 1} {
            lappend words mult=[format_number $count] m=[format_number $count]
        }
        lappend text [join $words " "]
        incr merged [expr {[llength $devices] - 1}]
    }
    return [list [join $text \n] $merged]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source]
        set text [read $channel]
        close $channel
        lassign [merge_fingers::merge $text] merged count
        set channel [open $target.tmp w]
        puts $channel "* Written by layout/merge_fingers.tcl from $source: parallel fingers merged"
        puts $channel $merged
        close $channel
        file rename -force $target.tmp $target
    } message]} {
        puts stderr "merge_fingers: $source: $message"
        exit 1
    }
    puts "merge_fingers: $source: $count fingers merged into their neighbours"
}
