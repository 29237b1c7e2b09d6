# xor2_1: static XOR, complementary CMOS with input inverters.
# MN1, MN2, MNB, MP1 and MP4 are fast. Every shared column has the lvt spacing, so the
# groups keep their places under any Vth assignment.
# The A gates are joined by poly above the p row and the B gates below the n row.
# MNB sits level with the bottom of MN4, because Magic cuts no contact into their
# shared column when the narrower device is aligned to the top.
dict create \
    name xor2_1 \
    kind static \
    nearest sky130_fd_sc_hd__xor2_1 \
    ports {A B Y VGND VPWR} \
    directions {A input B input Y output} \
    function {Y A^B} \
    sites 10 \
    domino_input B \
    fall_only {MP2 MN4 MPB} \
    devices {
        MNA {role free d AN g A s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8 group n_inv_a}
        MPA {role free d AN g A s VPWR b VPWR w 0.55 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_inv_a}
        MN1 {role free d Y g A s N1 b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_a}
        MN3 {role free d Y g AN s N2 b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8 group n_an}
        MN4 {role free d N2 g BN s VGND b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8 group n_bn}
        MN2 {role free d N1 g B s VGND b VGND w 0.65 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_b}
        MP1 {role free d M g A s VPWR b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8 group p_a}
        MP3 {role free d Y g AN s M b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_an}
        MP4 {role free d Y g BN s M b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8 group p_bn}
        MP2 {role free d M g B s VPWR b VPWR w 0.84 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_b}
        MNB {role free d BN g B s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_inv_b}
        MPB {role free d BN g B s VPWR b VPWR w 0.55 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_inv_b}
    } \
    parts {
        core {MNA MPA MN1 MN2 MN3 MN4 MP1 MP2 MP3 MP4}
        b_inverter {MNB MPB}
    } \
    groups {
        n_inv_a {x 0.28 order MNA left AN}
        n_b     {x 1.58 order MN2 left VGND}
        n_a     {after n_b gap 0.415 order MN1}
        n_an    {after n_a gap 0.415 order MN3}
        n_bn    {after n_an gap 0.415 order MN4}
        n_inv_b {after n_bn gap 0.415 y 1.20 order MNB}
        p_inv_a {x 0.28 y 2.29 order MPA left AN}
        p_inv_b {x 1.58 y 2.29 order MPB left BN}
        p_a     {after p_inv_b gap 0.415 y 2.29 order MP1}
        p_an    {after p_a gap 0.415 y 2.29 order MP3}
        p_bn    {after p_an gap 0.415 y 2.29 order MP4}
        p_b     {after p_bn gap 0.415 y 2.29 order MP2}
    } \
    gates {
        A  {0.69 1.87 tall}
        B  {1.80 1.87 tall}
        AN {2.93 3.58 tall}
        BN {3.56 1.87 tall}
    } \
    wires {
        A {
            {poly 0.425 2.90 0.575 3.365}
            {poly 0.425 3.215 2.44 3.365}
        }
        B {
            {poly 1.725 0.29 1.875 0.70}
            {poly 3.985 0.29 4.135 0.70}
            {poly 1.725 0.29 4.135 0.44}
            {li1 1.525 1.785 1.885 1.955}
        }
        AN {
            {li1 0.195 1.37 0.365 2.35}
            {li1 0.195 2.80 0.365 3.665}
            {mcon 0.195 3.495 0.365 3.665}
            {mcon 2.845 3.495 3.015 3.665}
            {met1 0.135 3.465 3.075 3.695}
        }
        BN {
            {li1 3.475 1.705 4.365 1.875}
            {li1 4.195 1.15 4.365 1.875}
            {mcon 3.475 1.785 3.645 1.955}
            {mcon 1.495 2.35 1.665 2.52}
            {met1 1.435 2.32 3.675 2.55}
            {met1 3.445 1.725 3.675 2.55}
        }
        Y {
            {li1 2.565 1.37 2.735 1.955}
            {li1 2.565 1.785 3.295 1.955}
            {li1 3.125 1.785 3.295 2.35}
        }
        M {
            {mcon 2.565 2.865 2.735 3.035}
            {mcon 3.69 2.865 3.86 3.035}
            {met1 2.505 2.835 3.92 3.065}
        }
    } \
    pins {A {0.69 1.87} B {1.61 1.87} Y {2.99 1.87}}
