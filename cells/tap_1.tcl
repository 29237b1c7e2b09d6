# tap_1: substrate tap to VGND and n-well tap to VPWR
dict create \
    name tap_1 \
    kind tap \
    nearest sky130_fd_sc_hd__tapvpwrvgnd_1 \
    ports {VGND VPWR} \
    sites 1 \
    taps {
        ptap {0.145 0.34 0.315 1.60}
        ntap {0.145 2.50 0.315 3.74}
    }
