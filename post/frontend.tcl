# Frontend and bias current in power-down, VDDA and REFP together, over two late windows, in uA
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path frontend_pd.txt]]
    set high [tcl::mathfunc::max {*}[gunsol::column $record pd]]
    if {$high < 0.5} {
        gunsol::fail "pd never rises above 0.5 V"
    }
    set entry [gunsol::single_rise $record pd [expr {$high / 2.0}]]

    # Windows as long as the pd bench's 128 cycles at 200 MHz
    lassign [gunsol::settled_current $record supply_current $entry 640e-9] early late worst difference
    puts [format "idd_ua_pd_early = %.4g" [expr {$early * 1e6}]]
    puts [format "idd_ua_pd_late = %.4g" [expr {$late * 1e6}]]
    puts [format "idd_ua_pd = %.4g" [expr {$worst * 1e6}]]
    puts [format "idd_ua_pd_window_diff = %.4g" [expr {$difference * 1e6}]]
}
