# A site either side of conb_1 before each legalisation: beside some cells it breaks npc.2
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
