# VDDA and REFP currents over two late windows after the power-down entry, in uA
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path pd.txt]]
    set threshold [gunsol::logic_threshold $record]
    set entry [gunsol::single_rise $record pd $threshold]

    # The entry is meant to cut a CLKC pulse short, so PD must rise while CLK is high
    set clk [gunsol::value_at [gunsol::column $record time] [gunsol::column $record clk] $entry]
    if {$clk < $threshold} {
        gunsol::fail "PD rises at [format %.3f [expr {$entry * 1e9}]] ns, while CLK is low"
    }

    set edges [gunsol::clock_edges $record]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set length [expr {128 * $period}]

    foreach {figure name} {idd vdda_current iref refp_current} {
        lassign [gunsol::settled_current $record $name $entry $length] early late worst difference
        puts [format "%s_early_ua = %.4g" $figure [expr {$early * 1e6}]]
        puts [format "%s_late_ua = %.4g" $figure [expr {$late * 1e6}]]
        puts [format "%s_ua = %.4g" $figure [expr {$worst * 1e6}]]
        puts [format "%s_window_diff_ua = %.4g" $figure [expr {$difference * 1e6}]]
    }
}
