# Clock gate kept as drawn

# Freeze the gate cells and the clk port net
# In sleep the clock keeps running at clk, so a buffer or a larger cell there would draw from vdd.
set_dont_touch [get_cells {gate_set_cell gate_latch gate_and}]
set_dont_touch [get_nets clk]
