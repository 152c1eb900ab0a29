# the clock buffer and the lo and chop drivers are the cells that the channel benches simulate,
# so the flow must neither remove them as synthesis buffers nor resize them
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    set driver [expr {$master == "sky130_fd_sc_hd__buf_2" || $master == "sky130_fd_sc_hd__buf_4"}]
    if { $master == "sky130_fd_sc_hd__clkbuf_2" || $driver } {
        $inst setDoNotTouch 1
        puts "kept [$inst getName] ($master)"
    }

    # repair_design otherwise puts a buffer between a driver and its line where the line's load
    # passes the driver's limit, and the layout then no longer drives the lines as simulated
    if { $driver } {
        set line [[$inst findITerm X] getNet]
        $line setDoNotTouch 1
        puts "kept net [$line getName]"
    }
}
