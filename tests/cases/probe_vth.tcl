# probe_vth: an lvt nfet under an hvt pfet at the template's diffusion edges, and a
# Vth change inside the n stack with 0.415 um of diffusion between the gates
dict create \
    name probe_vth \
    kind static \
    ports {A B VGND VPWR} \
    directions {A input B input} \
    sites 4 \
    devices {
        MN1 {role free d X g A s M b VGND w 0.65 l 0.15 nf 1 device sky130_fd_pr__nfet_01v8_lvt group n_lvt}
        MN2 {role free d M g B s VGND b VGND w 0.65 l 0.15 nf 1 device sky130_fd_pr__nfet_01v8 group n_std}
        MP1 {role free d X g A s VPWR b VPWR w 1.00 l 0.15 nf 1 device sky130_fd_pr__pfet_01v8_hvt group p_hvt}
        MP2 {role free d X g B s VPWR b VPWR w 1.00 l 0.15 nf 1 device sky130_fd_pr__pfet_01v8 group p_std}
    } \
    groups {
        n_lvt {x 0.47 order MN1 left X}
        n_std {after n_lvt order MN2}
        p_hvt {x 0.47 order MP1 left VPWR}
        p_std {after p_hvt gap 0.415 order MP2}
    } \
    gates {A {0.69 1.80} B {1.255 1.80}} \
    wires {
        X {
            {mcon 0.385 1.015 0.555 1.185}
            {mcon 0.885 2.615 1.055 2.785}
            {met1 0.355 0.955 0.585 1.245}
            {met1 0.265 0.955 0.405 2.845}
            {met1 0.265 2.555 1.115 2.845}
        }
    } \
    pins {A {0.69 1.87} B {1.15 1.87}}
