# Assigner settings: corners, edges, loads and bounds that are not spec rows
dict create \
    penalty_percent   20 \
    leakage_tie_percent 0.1 \
    precharge_bound_ns 1.0 \
    load_ff           5 \
    slew_ns           0.1 \
    hold_us           100 \
    edge_ns           0.4 \
    tail_ns           1.0 \
    step_ps           5 \
    evaluate_temps    {-40 100} \
    score_corner      tt_025C_1v80 \
    precharge_corner  ss_100C_1v60 \
    evaluate_corner   ss_100C_1v60 \
    hold_corner       ff_100C_1v95 \
    share_corners     {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95}
