# ------------------------------------------------------------------
# lane_antennas.tcl : diodes on the nets that cross a lane's edge
# ------------------------------------------------------------------

# A lane's abstract carries no antenna areas, so check_antennas passes nets that break the
# rule in the merged GDS. A diode is placed beside every lane input and beside every gate
# that a lane drives, and the placer legalises them.
set block  [ord::get_db_block]
set diode  [[ord::get_db] findMaster sg13g2_antennanp]
set ::lane_diodes 0

proc add_diode {block diode net x y} {
    set instance [odb::dbInst_create $block $diode "lane_antenna_$::lane_diodes"]
    $instance setLocation $x $y
    $instance setPlacementStatus PLACED
    [$instance findITerm A] connect $net
    incr ::lane_diodes
}

foreach instance [$block getInsts] {
    if {![[$instance getMaster] isBlock]} continue
    foreach pin [$instance getITerms] {
        set net [$pin getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        if {[$pin isInputSignal]} {
            set box [$pin getBBox]
            add_diode $block $diode $net [$box xMin] [$box yMin]
        } elseif {[$pin isOutputSignal]} {
            foreach sink [$net getITerms] {
                set gate [$sink getInst]
                if {[[$gate getMaster] isBlock] || ![$sink isInputSignal]} continue
                add_diode $block $diode $net {*}[$gate getLocation]
            }
        }
    }
}
puts "lane_antennas: $::lane_diodes diodes"

global_connect
detailed_placement
check_placement -verbose
