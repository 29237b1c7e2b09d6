# A cell with no table
[library]
cells = ["inv_1", "nand9_1"]
