# Pin groups
# The DONE-to-HI/LO path has 0.5 ns, so its pins share one stretch of the south edge.
set_io_pin_constraint -pin_names {done th[*] hi[*] lo[*]} -region bottom:50-90
set_io_pin_constraint -pin_names {clk rst_n d[*]} -region left:50-90
