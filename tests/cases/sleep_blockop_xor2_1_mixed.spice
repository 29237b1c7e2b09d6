* xor2_1_mixed: its schematic devices with no wiring, the ports in another order than signoff extract writes
.subckt xor2_1_mixed VPWR Y B VGND A
XMNA AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMNB BN B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPB BN B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN1 Y A N1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN3 Y AN N2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 N2 BN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 M A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 M B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 Y AN M VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 Y BN M VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends xor2_1_mixed
