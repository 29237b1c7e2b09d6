# Drawn cells of the margins page tests: the cells that the page runs print, and a tap
[library]
cells = ["dom_ao21_1_fast", "dom_and2_1_mixed", "inv_1", "xor2_1", "tap_1"]
