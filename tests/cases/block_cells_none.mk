# block_cells_none: a Makefile that builds no cells
CORNERS := tt_025C_1v80

all:
