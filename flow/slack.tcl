# Worst slack of the routed decimator at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(RESULTS)/6_final.spef

# size of the block, fill left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
set die [$block getDieArea]
puts [format "block: %d cells, %.0f um2 of cells, die %.1f um x %.1f um" $cells $area \
    [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

check_setup -verbose
puts "setup:"
report_worst_slack -max -digits 4
puts "hold:"
report_worst_slack -min -digits 4
