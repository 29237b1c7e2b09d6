* dom_ao21_1_fast with a unit after one wiring capacitance
.subckt dom_ao21_1_fast A1 A2 B1 CLK Y VGND VPWR
X0 VGND x Y VGND sky130_fd_pr__nfet_01v8 ad=0.18795 pd=1.51 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 x CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0609 pd=0.71 as=0.2184 ps=1.72 w=0.42 l=0.15
X2 nf CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.18375 pd=1.415 as=0.18795 ps=1.51 w=1.05 l=0.15
X3 VPWR Y x VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X4 x B1 nf VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1386 pd=1.17 as=0.18375 ps=1.415 w=0.84 l=0.15
X5 n1 A2 x VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X6 nf A1 n1 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.1386 ps=1.17 w=0.84 l=0.15
X7 VPWR x Y VPWR sky130_fd_pr__pfet_01v8 ad=0.2184 pd=1.72 as=0.3654 ps=3.1 w=1.26 l=0.15
Cw0 A1 A2 6.319e-17
Cw1 x VGND 5.0e-16
Cw2 x VPWR 3.88e-16
Cw3 Y x 1.5726e-16f
Cw4 Y VGND 6.7995e-16
Cw5 nf VGND 2.1e-16
.ends
