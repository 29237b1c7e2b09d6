# table_nokit: a model of no kit on this machine
dict create \
    name table_nokit \
    kind static \
    ports {A Y VGND VPWR} \
    sites 3 \
    devices {
        MN {role free d Y g A s VGND b VGND w 0.42 l 0.15 nf 1 device nokit__nfet_01v8 group n1}
    } \
    groups {
        n1 {x 0.47 order MN left VGND}
    } \
    pins {A {0.23 1.87} Y {1.15 1.87}}
