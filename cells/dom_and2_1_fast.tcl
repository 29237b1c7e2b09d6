# dom_and2_1_fast: footed domino AND2, every evaluate device at the fast Vth
dict create \
    name dom_and2_1_fast \
    kind domino \
    nearest sky130_fd_sc_hd__and2_1 \
    ports {A B CLK Y VGND VPWR} \
    directions {A input B input CLK input Y output} \
    function {Y A&B&CLK} \
    clock_pins {CLK} \
    precharge !CLK \
    sites 6 \
    devices {
        MPRE  {role precharge d X g CLK s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_pre}
        MKEEP {role keeper d X g Y s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_keep}
        MFOOT {role footer d NF g CLK s VGND b VGND w 1.05 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_foot}
        MB    {role pulldown d N1 g B s NF b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_b}
        MA    {role pulldown d X g A s N1 b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_a}
        MPO   {role out_p d Y g X s VPWR b VPWR w 1.26 l 0.15 device sky130_fd_pr__pfet_01v8 group p_out}
        MNO   {role out_n d Y g X s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8 group n_out}
    } \
    groups {
        n_out  {x 0.28 order MNO left Y}
        n_foot {after n_out gap 0.46 order MFOOT}
        n_b    {after n_foot gap 0.365 order MB}
        n_a    {after n_b gap 0.33 order MA}
        p_out  {x 0.28 y 2.29 order MPO left Y}
        p_pre  {after p_out gap 0.46 y 2.29 order MPRE}
        p_keep {after p_pre y 2.29 order MKEEP}
    } \
    parts {
        dynamic  {MPRE MKEEP MFOOT MB MA}
        inverter {MPO MNO}
    } \
    gates {
        X   {0.63 1.785 tall}
        CLK {1.11 1.785 tall}
        B   {1.625 1.785 tall}
        A   {2.105 1.785 tall}
        Y   {1.43 3.23 tall}
    } \
    wires {
        Y {
            {li1 0.145 1.10 0.365 2.60}
            {mcon 0.195 3.145 0.365 3.315}
            {mcon 1.345 3.145 1.515 3.315}
            {met1 0.135 3.115 1.575 3.345}
        }
        X {
            {mcon 0.545 1.70 0.715 1.87}
            {mcon 2.24 1.155 2.41 1.325}
            {mcon 1.245 2.335 1.415 2.505}
            {met1 0.515 1.125 0.745 2.535}
            {met1 0.515 1.125 2.47 1.355}
            {met1 0.515 2.305 1.475 2.535}
        }
        CLK {{li1 1.025 1.62 1.235 1.955}}
        B {{li1 1.525 1.62 1.71 1.955}}
        A {{li1 1.985 1.62 2.19 1.955}}
    } \
    pins {Y {0.23 1.87} CLK {1.15 1.87} B {1.61 1.87} A {2.07 1.87}}
