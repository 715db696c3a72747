# ----------------------------------------------------------------------------
# padding.tcl  spacing around tie cells before legalisation
# ----------------------------------------------------------------------------

# A conb_1 abutting some cells breaks npc.2 in the GDS while the router is
# clean, so every tie cell keeps one site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
