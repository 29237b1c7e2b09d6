* dom_ao21_1_mixed: its schematic devices under the ports of signoff extract, with no wiring
.subckt dom_ao21_1_mixed A1 A2 B1 CLK Y VGND VPWR
XMPRE X CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKEEP X Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFOOT NF CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15
XMB1 X B1 NF VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMA2 X A2 N1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMA1 N1 A1 NF VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPO Y X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XMNO Y X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dom_ao21_1_mixed
