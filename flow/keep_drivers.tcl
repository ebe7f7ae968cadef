# Branch and power drivers
# Each branch keeps its inverter and buffer, so both gates of a pair switch through
# one cell from the same net (the flow may size them). Without dont_touch the
# placer's remove_buffers drops the buffers and leaves the pair one stage apart.
# PWR and PWR_N keep theirs for the same reason.
set kept 0
set power 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[string match {decode.g_drive*} [$instance getName]]} {
        $instance setDoNotTouch 1
        incr kept
    } elseif {[string match {ctrl.enable*} [$instance getName]]} {
        $instance setDoNotTouch 1
        incr power
    }
}
if {$kept != 28} {
    error "keep_drivers: expected the 28 cells of the 14 branch drivers, found $kept"
}
if {$power != 2} {
    error "keep_drivers: expected the 2 cells of the power drivers, found $power"
}
