# NETLIST WITH PHYSICAL CELLS
# 6_final.v leaves out fill cells. The routed SPICE keeps them, since the kit gives them a subckt.
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
