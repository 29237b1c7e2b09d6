# block_template_garbled: the ks12t template with a unit on the site width
dict create \
    site          ks12t \
    site_width    0.46um \
    height        4.08 \
    track_pitch   0.34 \
    rail_width    0.48 \
    rail_li_width 0.17 \
    mcon_size     0.17 \
    ndiff_top     1.43 \
    pdiff_bottom  2.17 \
    nwell         {1.99 4.27} \
    nwell_side    0.19 \
    nsdm          {-0.19 1.99} \
    psdm          {1.99 4.27} \
    tap_psdm      {0.19 2.37} \
    tap_nsdm      {2.37 3.89} \
    pin_x0        0.23 \
    pin_dx        0.46 \
    pin_y0        0.17 \
    pin_dy        0.34 \
    pin_y_min     0.51 \
    pin_y_max     3.57 \
    pin_size      0.17 \
    edge_diff     0.135 \
    edge_poly     0.105 \
    edge_li1      0.085 \
    w_min         0.42 \
    sd_length     0.29 \
    vth_gap_lvt   0.415 \
    vth_gap_hvt   0.36 \
    vth_gap_lvt_hvt 0.74 \
    tap_distance  14
