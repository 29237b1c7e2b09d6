* Bench of hand_dom_and2_1_mixed at 1.8 V with 5 fF loads and 0.1 ns input slews (20% to 80%)

* shared inputs
vlow low 0 0
vhigh high 0 1.8
vclk clk 0 pwl(0 0 0.5n 0 0.666667n 1.8)
vrise rise 0 pwl(0 0 1n 0 1.166667n 1.8)

* leakage, one copy per input state: CLK low, then CLK high
xl1 low low low yl1 0 sl1 hand_dom_and2_1_mixed
xl2 low high low yl2 0 sl2 hand_dom_and2_1_mixed
xl3 high low low yl3 0 sl3 hand_dom_and2_1_mixed
xl4 high high low yl4 0 sl4 hand_dom_and2_1_mixed
xl5 low low high yl5 0 sl5 hand_dom_and2_1_mixed
xl6 low high high yl6 0 sl6 hand_dom_and2_1_mixed
xl7 high low high yl7 0 sl7 hand_dom_and2_1_mixed
xl8 high high high yl8 0 sl8 hand_dom_and2_1_mixed
vl1 sl1 0 1.8
vl2 sl2 0 1.8
vl3 sl3 0 1.8
vl4 sl4 0 1.8
vl5 sl5 0 1.8
vl6 sl6 0 1.8
vl7 sl7 0 1.8
vl8 sl8 0 1.8

* The held states have two stable points, so X and Y are started as the precharge
* leaves them. The op runs with abstol at 1 fA, because the default 1 pA is a large
* part of a few pA.
.nodeset v(xl5.x)=1.8 v(xl6.x)=1.8 v(xl7.x)=1.8 v(yl5)=0 v(yl6)=0 v(yl7)=0 v(xl8.x)=0 v(yl8)=1.8

* evaluate arcs: CLK rises at 0.5 ns, then A or B at 1 ns
xclk high high clk yclk 0 sclk hand_dom_and2_1_mixed
xa rise high clk ya 0 sa hand_dom_and2_1_mixed
xb high rise clk yb 0 sb hand_dom_and2_1_mixed
vclk_supply sclk 0 1.8
va_supply sa 0 1.8
vb_supply sb 0 1.8
cclk yclk 0 5f
ca ya 0 5f
cb yb 0 5f

.control
option abstol=1e-15
op
echo HAND leak $&i(vl1) $&i(vl2) $&i(vl3) $&i(vl4) $&i(vl5) $&i(vl6) $&i(vl7) $&i(vl8)
tran 1p 2.5n 0 1p
meas tran clk_delay trig v(clk) val=0.9 rise=1 targ v(yclk) val=0.9 rise=1
meas tran a_delay trig v(rise) val=0.9 rise=1 targ v(ya) val=0.9 rise=1
meas tran b_delay trig v(rise) val=0.9 rise=1 targ v(yb) val=0.9 rise=1
echo HAND arc CLK_A_B $&clk_delay
echo HAND arc A_B $&a_delay
echo HAND arc B_A $&b_delay
quit
.endc
