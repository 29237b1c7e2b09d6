# table_pfet_lvt_l035: pfet_01v8_lvt at the kit's least L of 0.35
dict create \
    name table_pfet_lvt_l035 \
    kind static \
    ports {A Y VGND VPWR} \
    sites 3 \
    devices {
        MP {role free d Y g A s VPWR b VPWR w 1.00 l 0.35 nf 1 device sky130_fd_pr__pfet_01v8_lvt group p1}
    } \
    groups {
        p1 {x 0.47 order MP left VPWR}
    } \
    pins {A {0.23 1.87} Y {1.15 1.87}}
