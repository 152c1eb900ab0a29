# the clock buffer and the lo and chop drivers are the cells that the channel benches simulate,
# so the flow must neither remove them as synthesis buffers nor resize them
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if { $master == "sky130_fd_sc_hd__clkbuf_2" || $master == "sky130_fd_sc_hd__buf_2" } {
        $inst setDoNotTouch 1
        puts "kept [$inst getName] ($master)"
    }
}
