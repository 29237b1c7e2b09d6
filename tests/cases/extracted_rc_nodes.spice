* A short netlist in the form of signoff extract with parasitics = "rc": nets split into NET__PIECE nodes
.subckt rc_nodes A Y VGND VPWR
X0 VGND__label1xt0 x__a_85_176t0 Y__label2xt0 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=1.2 w=0.42 l=0.15
X1 VPWR__label3xt0 x__a_85_176t1 Y__label2xt1 VPWR sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.0 as=0.4 ps=1.2 w=1.26 l=0.15
X2 x__a_85_176t2 A VPWR__label3xt1 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
Rw0 VGND VGND__label1xt0 789.2
Rw1 VPWR VPWR__label3xt0 120.5
Rw2 VPWR VPWR__label3xt1 98.0
Rw3 x x__a_85_176t0 210.0
Rw4 x x__a_85_176t1 150.0
Rw5 x x__a_85_176t2 75.0
Rw6 Y Y__label2xt0 260.0
Rw7 Y Y__label2xt1 64.9
Cw0 x__a_85_176t0 VGND 1e-16
Cw1 x__a_85_176t1 VPWR__label3xt0 2e-16
Cw2 A x 3e-16
Cw3 Y__label2xt0 VGND 4e-16
Cw4 xa VGND 5e-16
.ends
