# Sleep study settings; the limits are the specification's (section Sleep)
dict create \
    corners           {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95} \
    choice_corners    {tt_025C_1v80 ff_100C_1v95} \
    block_corner      tt_025C_1v80 \
    floor_corner      tt_025C_1v80 \
    trial_corner      ss_100C_1v60 \
    hand_sum_percent  10 \
    floor_cells       {dom_and2_1_mixed dom_ao21_1_fast dom_ao21_1_mixed} \
    floor_trial       {cell dom_and2_1_mixed device MKEEP key l value 0.5} \
    floor_sum_percent 1 \
    floor_tie_percent 1 \
    floor_sweep_l     {0.15 0.18 0.25 0.35 0.5 0.8 1.0} \
    block_sum_percent 2 \
    block_vectors     4 \
    block_seed        42 \
    block_extra_ops {
        dr42     {code 12362 clock 1 corner tt_025C_1v80}
        sleep_ss {code sleep clock 1 corner ss_100C_1v60}
        sleep_ff {code sleep clock 1 corner ff_100C_1v95}
        low      {code 12362 clock 0 corner tt_025C_1v80}
    } \
    cells             {dom_and2_1_fast dom_and2_1_mixed dom_ao21_1_fast dom_ao21_1_mixed dom_or2_1_fast dom_or2_1_mixed xor2_1 xor2_1_mixed inv_1} \
    roles {
        g {pattern {^g\d+$} arcs {dom_and2_1 {clock CLK_A_B}}}
        p {pattern {^p\d+$} arcs {dom_ao21_1 {clock CLK_A1_A2} dom_or2_1 {clock CLK_A}}}
        c {pattern {^carry\d+$} arcs {dom_ao21_1 {from_p A1_A2 from_g B1_A1 ripple A2_A1}}}
    } \
    options {
        g_fast       {role g cell dom_and2_1_fast}
        p_fast       {role p cell dom_ao21_1_fast}
        p_or2_mixed  {role p cell dom_or2_1_mixed pins {A A1 B B1}}
        p_or2_fast   {role p cell dom_or2_1_fast pins {A A1 B B1}}
        c_mixed      {role c cell dom_ao21_1_mixed}
    } \
    exchange_ps_per_nw 10 \
    sleep_tie_percent  0.1 \
    schematic_percent  2
