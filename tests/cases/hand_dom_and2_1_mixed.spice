* dom_and2_1_mixed, written by hand from its cell table
* Diffusion columns are 0.29 um long. An end column belongs whole to its device and
* a shared one is split in half between its two devices, perimeter all round.
.subckt hand_dom_and2_1_mixed A B CLK Y VGND VPWR

* precharge and keeper
Xpre X CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xkeep X Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* pull-down stack
Xa X A N1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xb N1 B NF VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xfoot NF CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.15225 as=0.3045 pd=1.34 ps=2.68

* output inverter
Xop Y X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xon Y X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hand_dom_and2_1_mixed
