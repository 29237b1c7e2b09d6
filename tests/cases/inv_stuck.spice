* inv_1 with its nfet gate tied to VGND, so Y never falls
.subckt inv_1 A Y VGND VPWR
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends inv_1
