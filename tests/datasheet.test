# Tests of the datasheet's row table
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet_rows.tcl]
set scratch [makeDirectory datasheet_files]

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set limits [write_file limits.toml {[[corner]]
name = "tt"

[[spec]]
name = "gain"
about = "Gain"
figure = "frontend.gain_db"
min = 8
max = 10
unit = "dB"

[[spec]]
name = "wake"
about = "Wake"
figure = "wake.wake_ns"
max = 100
unit = "ns"
samples = 3
}]

test rows-read {rows keep their order, limits and units} -body {
    lmap row [datasheet::read_rows $limits] {list [dict get $row name] [datasheet::limit $row]}
} -result {{gain {8 to 10 dB}} {wake {<= 100 ns}}}

test table-corners {samples give least to greatest at their own corner, in both orders} -body {
    set values [datasheet::read_values [write_file values.csv "row,where,value,unit,netlist
wake,tt sample 1,22.5,ns,schematic
wake,tt sample 2,27.5,ns,schematic
wake,ff_hot sample 1,30,ns,schematic
wake,ff_hot sample 2,20,ns,schematic
gain,ss_cold,8.3,dB,schematic
"]]
    lrange [split [datasheet::table [datasheet::read_rows $limits] $values] \n] 2 end
} -result {{| Gain | 8 to 10 dB |  | 8.3 |  | every analog block extracted |} {| Wake | <= 100 ns | 22.5 to 27.5 |  | 20 to 30 | every analog block extracted |}}

test table-not-run {a row with no value says so} -body {
    lindex [split [datasheet::table [datasheet::read_rows $limits] {}] \n] 2
} -result {| Gain | 8 to 10 dB |  |  |  | not run |}

test values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [write_file garbled.csv "row,where,value,unit,netlist\nwake,tt,fast,ns,schematic\n"]
} -returnCodes error -match glob -result {*is not a number}

test values-header {a file without the values header fails} -body {
    datasheet::read_values [write_file header.csv "wake,tt,22.5,ns,schematic\n"]
} -returnCodes error -match glob -result {*header*}

test values-missing {a missing values file fails} -body {
    datasheet::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test fill-markers {a datasheet without the markers fails} -body {
    datasheet::fill [write_file plain.md "no markers\n"] run text
} -returnCodes error -match glob -result {*markers*}

cleanupTests
