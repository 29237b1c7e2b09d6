# xor2_1: static XOR, complementary CMOS with input inverters.
# Devices gated by B or BN, and the B inverter, are fast because B takes the carry.
dict create \
    name xor2_1 \
    kind static \
    nearest sky130_fd_sc_hd__xor2_1 \
    ports {A B Y VGND VPWR} \
    directions {A input B input Y output} \
    function {Y A^B} \
    sites 10 \
    devices {
        MNA {role free d AN g A s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8 group n_inv_a}
        MPA {role free d AN g A s VPWR b VPWR w 0.55 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_inv_a}
        MN1 {role free d Y g A s N1 b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8 group n_a}
        MN3 {role free d Y g AN s N2 b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8 group n_an}
        MN4 {role free d N2 g BN s VGND b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_bn}
        MN2 {role free d N1 g B s VGND b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_b}
        MP1 {role free d M g A s VPWR b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_a}
        MP3 {role free d Y g AN s M b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_an}
        MP4 {role free d Y g BN s M b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8 group p_bn}
        MP2 {role free d M g B s VPWR b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8 group p_b}
        MNB {role free d BN g B s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_inv_b}
        MPB {role free d BN g B s VPWR b VPWR w 0.55 l 0.15 device sky130_fd_pr__pfet_01v8 group p_inv_b}
    } \
    groups {
        n_inv_a {x 0.28 order MNA left VGND}
        n_a     {x 1.28 order MN1 left N1}
        n_an    {after n_a order MN3}
        n_bn    {after n_an order MN4}
        n_b     {after n_bn gap 0.40 order MN2}
        n_inv_b {x 3.835 order MNB left BN}
        p_inv_a {x 0.28 y 2.29 order MPA left VPWR}
        p_a     {x 1.28 y 2.29 order MP1 left VPWR}
        p_an    {after p_a y 2.29 order MP3}
        p_bn    {after p_an gap 0.415 y 2.29 order MP4}
        p_b     {after p_bn gap 0.40 y 2.29 order MP2}
        p_inv_b {x 3.835 y 2.29 order MPB left BN}
    } \
    gates {
        A  {1.15 1.785 tall}
        AN {1.94 3.58 tall}
        BN {2.58 1.785 tall}
        B  {3.45 1.785 tall}
    } \
    wires {
        A {
            {poly 0.425 1.71 1.575 1.86}
            {li1 1.065 1.62 1.235 1.955}
        }
        B {
            {poly 2.98 1.71 4.13 1.86}
            {li1 3.365 1.62 3.535 1.955}
        }
        AN {
            {li1 0.635 1.10 0.805 3.665}
            {mcon 0.635 3.495 0.805 3.665}
            {mcon 1.855 3.495 2.025 3.665}
            {met1 0.575 3.465 2.085 3.695}
        }
        BN {
            {li1 3.75 1.10 3.92 2.75}
            {mcon 3.75 1.165 3.92 1.335}
            {mcon 2.495 1.70 2.665 1.87}
            {met1 2.465 1.135 3.98 1.365}
            {met1 2.465 1.135 2.695 1.93}
        }
        Y {
            {li1 1.635 1.10 1.805 1.955}
            {li1 1.635 1.785 2.30 1.955}
            {li1 2.13 1.785 2.30 2.40}
        }
        N1 {
            {li1 1.195 0.765 1.365 1.0}
            {li1 3.19 0.765 3.36 1.0}
            {mcon 1.195 0.765 1.365 0.935}
            {mcon 3.19 0.765 3.36 0.935}
            {met1 1.135 0.735 3.42 0.965}
        }
        M {
            {mcon 1.635 2.665 1.805 2.835}
            {mcon 2.695 2.665 2.865 2.835}
            {met1 1.575 2.635 2.925 2.865}
        }
    } \
    pins {A {1.15 1.87} Y {2.07 1.87} B {3.45 1.87}}
