* dom_ao21_1_fast in one leakage state, with nodesets from the parameters ks_x and ks_y
* (the including deck gives vdd, the inputs' levels, both nodesets and a current pull
* drawn out of Y, which holds Y below ground while the output nfet is on)
xdut a1 a2 b1 clk y vgnd vpwr dom_ao21_1_fast
.nodeset v(xdut.x)={ks_x} v(y)={ks_y}
v_vgnd vgnd 0 0
v_vpwr vpwr 0 {vdd}
v_a1 a1 0 {level_a1}
v_a2 a2 0 {level_a2}
v_b1 b1 0 {level_b1}
v_clk clk 0 {level_clk}
c_y y 0 1f
i_pull y 0 {pull}
.control
echo KS start
option abstol=1e-15
op
echo KS nodes 0
print all
echo KS nodes end
let leak0 = -i(v_vpwr)
echo KS leak 0 $&leak0
echo KS end
quit
.endc
