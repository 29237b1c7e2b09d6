# clamp_pfet_lvt_l015: pfet_01v8_lvt asked at L 0.15, which gencell draws at 0.35
dict create \
    name clamp_pfet_lvt_l015 \
    kind static \
    ports {A Y VGND VPWR} \
    sites 3 \
    devices {
        MP {role free d Y g A s VPWR b VPWR w 1.00 l 0.15 nf 1 device sky130_fd_pr__pfet_01v8_lvt group p1}
    } \
    groups {
        p1 {x 0.47 order MP left VPWR}
    } \
    pins {A {0.23 1.87} Y {1.15 1.87}}
