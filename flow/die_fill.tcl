# Metal fill over the whole die: density_fill alone fills only the core, which
# left the 17.5 um margin at 2 % Metal2 (11 % of the die)
density_fill -rules $::env(FILL_CONFIG) -area [ord::get_die_area]
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
