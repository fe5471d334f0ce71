# Bazring logic flow: POST_DENSITY_FILL_TCL (flow/config.mk). The stock
# density_fill fills the core area only (FILL_CONFIG, written by flow/fill.py),
# and a second call does not see the first one's fill. This drops the stock
# step's fill on Metal1 to Metal5 and fills those layers again over the whole
# die box (BAZRING_FILL_DIE, the same rules for them), then writes
# 6_1_fill.odb again. TopMetal1 and TopMetal2 keep the stock core fill: the
# flow's TopMetal2 fill in the margin came within 3.0 um of the kit filler's
# (TM2Fil.b).
set block [ord::get_db_block]
set n 0
foreach f [$block getFills] {
    if {[lsearch -exact {Metal1 Metal2 Metal3 Metal4 Metal5} [[$f getTechLayer] getName]] >= 0} {
        odb::dbFill_destroy $f
        incr n
    }
}
set die [$block getDieArea]
set area [list [ord::dbu_to_microns [$die xMin]] [ord::dbu_to_microns [$die yMin]] \
              [ord::dbu_to_microns [$die xMax]] [ord::dbu_to_microns [$die yMax]]]
density_fill -rules $::env(BAZRING_FILL_DIE) -area $area
puts "bazring_fill_dropped = $n"
puts "bazring_fill_area = $area"
puts "bazring_fill_count = [llength [$block getFills]]"
write_verilog $::env(RESULTS_DIR)/6_1_fill.v
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
