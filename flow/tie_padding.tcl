# Tie cell padding

# Pad conb_1 by one site on each side, because beside some cells its poly breaks npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
