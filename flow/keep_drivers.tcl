# Branch drivers
# Each branch keeps its inverter and buffer, so both gates of a pair switch through
# one cell from the same net (the flow may size them). Without dont_touch the
# placer's remove_buffers drops the buffers and leaves the pair one stage apart.
set kept 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[string match {decode.g_drive*} [$instance getName]]} {
        $instance setDoNotTouch 1
        incr kept
    }
}
if {$kept != 28} {
    error "keep_drivers: expected the 28 cells of the 14 branch drivers, found $kept"
}
