# The kit's tie cell breaks the nitride poly cut spacing rule npc.2 beside some cells unless a site stays free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
