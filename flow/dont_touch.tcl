# ==============================================================================
# dont_touch.tcl   Cells the flow must keep as the RTL places them
# ==============================================================================

# The hold delays look like buffers, which the floorplan and the resizer
# would otherwise take out.
set_dont_touch [get_cells -hierarchical *delay_cell]
puts "Cells kept: [llength [get_cells -hierarchical *delay_cell]]"
