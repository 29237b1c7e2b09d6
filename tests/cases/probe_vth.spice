* probe_vth: Vth-edge probe layout for the template's DRC proof
.subckt probe_vth A B VGND VPWR
XMN1 X A M VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN2 M B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 X B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
