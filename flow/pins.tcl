# ============================================================================
# pins.tcl  Pin sides of the pulse generator
# ============================================================================

# The register bank and the clock lie to the west, the cell drivers to the east.
set_io_pin_constraint -region left:*  -pin_names {clk rst_n range code[0] code[1] code[2] code[3]}
set_io_pin_constraint -region right:* -pin_names {trk on_d on_f on_c cm1 cm2}
