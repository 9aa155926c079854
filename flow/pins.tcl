# nets to the analog blocks on the side that faces them in the macro, the hub's nets on the far side
set_io_pin_constraint -pin_names {ready test level window above below} -region left:*
set_io_pin_constraint -pin_names {clk test_en done pass} -region right:*
