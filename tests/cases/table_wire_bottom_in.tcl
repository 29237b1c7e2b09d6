# table_wire_bottom_in: inv_1 with the Y wire 5 nm into the li1 keep-out of the bottom edge
dict create \
    name table_wire_bottom_in \
    kind static \
    ports {A Y VGND VPWR} \
    directions {A input Y output} \
    function {Y !A} \
    sites 3 \
    devices {
        MN {role free d Y g A s VGND b VGND w 0.65 l 0.15 nf 1 device sky130_fd_pr__nfet_01v8 group n1}
        MP {role free d Y g A s VPWR b VPWR w 1.00 l 0.15 nf 1 device sky130_fd_pr__pfet_01v8_hvt group p1}
    } \
    groups {
        n1 {x 0.47 order MN left VGND}
        p1 {x 0.47 order MP left VPWR}
    } \
    gates {A {0.40 1.80}} \
    wires {
        A {{li1 0.145 1.715 0.565 1.955}}
        Y {{li1 0.825 0.08 1.235 3.25}}
    } \
    pins {A {0.23 1.87} Y {1.15 1.87}}
