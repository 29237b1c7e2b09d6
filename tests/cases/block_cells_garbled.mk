# block_cells_garbled: CELLS inside a conditional that is never closed
ifeq ($(PDK_ROOT),)
CELLS := inv_1 tap_1
