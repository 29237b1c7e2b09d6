* xor2_1_mixed written out by hand from the drawn placement, with its diffusion
* n row: MNA alone; then MN2 MN1 MN3 MN4 MNB, every shared column 0.415 long, ends 0.29
* p row: MPA alone; then MPB MP1 MP3 MP4 MP2, the same
* end column: w * 0.29, perimeter 2 * 0.29 + 2 * w
* shared column of w1 <= w2: w1 * 0.415 + (w2 - w1) * 0.29, perimeter 2 * 0.415 + 2 * w2, half each
*   0.65 with 0.65: 0.134875 and 1.065; 0.65 with 0.42: 0.1205 and 1.065
*   0.84 with 0.84: 0.1743 and 1.255; 0.84 with 0.55: 0.156175 and 1.255
.subckt xor2_1_mixed A B Y VGND VPWR
XMNA AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMN2 N1 B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.134875 as=0.1885 pd=1.065 ps=1.88
XMN1 Y A N1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.134875 as=0.134875 pd=1.065 ps=1.065
XMN3 Y AN N2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.134875 as=0.134875 pd=1.065 ps=1.065
XMN4 N2 BN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.134875 as=0.1205 pd=1.065 ps=1.065
XMNB BN B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1205 pd=1.42 ps=1.065
XMPB BN B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.156175 pd=1.68 ps=1.255
XMP1 M A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1743 as=0.156175 pd=1.255 ps=1.255
XMP3 Y AN M VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1743 as=0.1743 pd=1.255 ps=1.255
XMP4 Y BN M VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1743 as=0.1743 pd=1.255 ps=1.255
XMP2 M B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1743 as=0.2436 pd=1.255 ps=2.26
.ends
