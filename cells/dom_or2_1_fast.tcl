# dom_or2_1_fast: footed domino OR2, every evaluate device at the fast Vth
dict create \
    name dom_or2_1_fast \
    kind domino \
    ports {A B CLK Y VGND VPWR} \
    directions {A input B input CLK input Y output} \
    function {Y (A|B)&CLK} \
    clock_pins {CLK} \
    precharge !CLK \
    sites 7 \
    devices {
        MPRE  {role precharge d X g CLK s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_pre}
        MKEEP {role keeper d X g Y s VPWR b VPWR w 0.42 l 0.15 device sky130_fd_pr__pfet_01v8_hvt group p_keep}
        MFOOT {role footer d NF g CLK s VGND b VGND w 1.05 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_foot}
        MA    {role pulldown d X g A s NF b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_a}
        MB    {role pulldown d X g B s NF b VGND w 0.84 l 0.15 device sky130_fd_pr__nfet_01v8_lvt group n_b}
        MPO   {role out_p d Y g X s VPWR b VPWR w 1.26 l 0.15 device sky130_fd_pr__pfet_01v8 group p_out}
        MNO   {role out_n d Y g X s VGND b VGND w 0.42 l 0.15 device sky130_fd_pr__nfet_01v8 group n_out}
    } \
    groups {
        n_foot {x 0.25 order MFOOT left VGND}
        n_a    {after n_foot order MA}
        n_b    {after n_a order MB}
        p_pre  {x 0.25 order MPRE left VPWR}
        p_keep {after p_pre order MKEEP}
        n_out  {x 2.55 order MNO left VGND}
        p_out  {x 2.55 order MPO left VPWR}
    } \
    parts {
        dynamic  {MPRE MKEEP MFOOT MA MB}
        inverter {MPO MNO}
    }
