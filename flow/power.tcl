# Power of the routed logic at the typical corner, from the tracking simulation's activity
read_db $::env(MOLTICK_ODB)
foreach library $::env(MOLTICK_LIBS) {
    read_liberty $library
}
read_spef $::env(MOLTICK_SPEF)

# clocks at 4.0 GHz and N = 16, of which only clk_ref runs in standby
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
if {$::env(MOLTICK_MODE) eq "tracking"} {
    create_clock -name clk_fb -period 4000 [get_ports clk_fb]
    create_clock -name clk_sd -period 1000 [get_ports clk_sd]
}
set_propagated_clock [all_clocks]

read_vcd -scope $::env(MOLTICK_SCOPE) $::env(MOLTICK_VCD)
report_activity_annotation
report_power -digits 4

# area of the logic's cells, without fillers, taps and decaps
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
        continue
    }
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    incr cells
}
set core [$block getCoreArea]
set die [$block getDieArea]
puts [format "area_um2 = %.2f" [expr {$cell_area / $micron / $micron}]]
puts [format "cells = %d" $cells]
puts [format "core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts [format "die_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
