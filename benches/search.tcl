# Searched code bench
source [file join [file dirname [info script]] lib points.tcl]
source [file join [file dirname [info script]] lib report.tcl]

set block_temperatures {27 37}

blocks::setup search
blocks::say "corner [blocks::setting corner]: process $::env(SIGNOFF_PROCESS), vdd [blocks::setting vdd] V"
report::require_cells {tnull_tank tnull_core tnull_aac tnull_bias}

# block runs at the temperatures that the search weighs
set params [report::block_runs $block_temperatures $table::codes]
report::core_table $params

# production search of the trim logic on the model
lassign [report::searched_code $params "trim logic (tnull_trim in Icarus) searching the Verilog-A model on the table of the block runs above"] \
    osdi code
report::slopes $osdi $code
report::finish
