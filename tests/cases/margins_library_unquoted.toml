# A cell name without its quotes
[library]
cells = ["inv_1", xor2_1]
