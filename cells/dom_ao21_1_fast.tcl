# dom_ao21_1_fast: footed domino AO21, every evaluate device at the fast Vth.
# A2 is the top of the A1-A2 stack, next to X, and takes the late input.
dict create \
    name dom_ao21_1_fast \
    kind domino \
    ports {A1 A2 B1 CLK Y VGND VPWR} \
    directions {A1 input A2 input B1 input CLK input Y output} \
    function {Y (((A1&A2)|B1)&CLK)} \
    clock_pins {CLK} \
    precharge !CLK \
    charge_share {prepare {A1 1} share {A2 1}} \
    sites 9 \
    devices {
        MPRE  {role precharge d X g CLK s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_pre}
        MKEEP {role keeper d X g Y s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_keep}
        MFOOT {role footer d NF g CLK s VGND b VGND w 1.05 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_foot}
        MB1   {role pulldown d X g B1 s NF b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_b1}
        MA1   {role pulldown d N1 g A1 s NF b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_a1}
        MA2   {role pulldown d X g A2 s N1 b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_a2}
        MPO   {role out_p d Y g X s VPWR b VPWR w 1.26 l 0.15 device sky130_fd_pr__pfet_01v8 group p_out}
        MNO   {role out_n d Y g X s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8 group n_out}
    } \
    groups {
        n_foot {x 0.25 order MFOOT left VGND}
        n_b1   {after n_foot order MB1}
        n_a2   {after n_b1 order MA2}
        n_a1   {after n_a2 order MA1}
        p_pre  {x 0.25 order MPRE left VPWR}
        p_keep {after p_pre order MKEEP}
        n_out  {x 3.25 order MNO left VGND}
        p_out  {x 3.25 order MPO left VPWR}
    } \
    parts {
        dynamic  {MPRE MKEEP MFOOT MB1 MA1 MA2}
        inverter {MPO MNO}
    }
