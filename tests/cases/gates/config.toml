[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
schematic = ""

[[cell]]
name = "comparator"
