# Clock gate supplies

# Connect the frozen gate cells to the grid
# global_connect skips cells marked do not touch, which would leave the gate unpowered.
set gate [get_cells {gate_set_cell gate_latch gate_and}]
unset_dont_touch $gate
global_connect
set_dont_touch $gate
