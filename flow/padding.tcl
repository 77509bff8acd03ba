# conb_1 beside some cells breaks npc.2, so it keeps one free site on each
# side. The flow sets the global padding before it legalises, and a master's
# own padding wins over that.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
