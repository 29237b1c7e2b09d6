# table_pin_off: inv_1 with pin A one pin row below the lowest
dict create \
    name table_pin_off \
    kind static \
    ports {A Y VGND VPWR} \
    sites 3 \
    devices {
        MN {role free d Y g A s VGND b VGND w 0.65 l 0.15 nf 1 device sky130_fd_pr__nfet_01v8 group n1}
    } \
    groups {
        n1 {x 0.47 order MN left VGND}
    } \
    pins {A {0.23 0.17} Y {1.15 1.87}}
