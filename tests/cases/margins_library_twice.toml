# A cell named twice
[library]
cells = ["inv_1", "xor2_1", "inv_1"]
