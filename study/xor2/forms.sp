* xor2_1 candidates at schematic level, and the domino output stage that drives the carry
* complementary CMOS, the network that xor2_1 draws: parallel series pairs pull Y
* down, and (A or B) in series with (AN or BN) pulls it up. Devices gated by B or BN,
* and the B inverter, are fast.
.subckt xor_cmos A B Y VGND VPWR
XNA AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNB BN B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB BN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN1 Y A N1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XN3 Y AN N2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 N2 BN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1 M A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP2 M B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 Y AN M VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP4 Y BN M VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* transmission gates select B or BN into a restoring output inverter; every device
* that carries B is fast, only the A inverter is slow
.subckt xor_tg A B Y VGND VPWR
XNA AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNB BN B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB BN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT1N Z A B VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT1P Z AN B VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT2N Z AN BN VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2P Z A BN VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNO Y Z VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPO Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

* the carry's driver, the output inverter of a domino cell
.subckt driver IN OUT VGND VPWR
XN OUT IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP OUT IN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends

