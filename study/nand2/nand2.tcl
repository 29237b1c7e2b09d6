# nand2: static NAND2 for the mixed-Vth study, every device in a group of its own
dict create \
    name nand2 \
    kind static \
    ports {A1 A2 Y VGND VPWR} \
    directions {A1 input A2 input Y output} \
    function {Y !(A1&A2)} \
    sites 4 \
    devices {
        MN1 {role free d N1 g A1 s VGND b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n1}
        MN2 {role free d Y g A2 s N1 b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n2}
        MP1 {role free d Y g A1 s VPWR b VPWR w 1.00 l 0.15 device sky130_fd_pr__pfet_01v8 group p1}
        MP2 {role free d Y g A2 s VPWR b VPWR w 1.00 l 0.15 device sky130_fd_pr__pfet_01v8 group p2}
    } \
    groups {
        n1 {x 0.47 order MN1 left VGND}
        n2 {after n1 order MN2}
        p1 {x 0.47 order MP1 left VPWR}
        p2 {after p1 order MP2}
    }
