* evaluate: X of every drawn domino cell falling to 10% of VDD through each single pull-down path

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vhigh high 0 {vdd}
vlow low 0 0

* CLK precharges X until 1 ns, then the last input of each path rises at 2 ns with a
* 0.1 ns slew (20% to 80%)
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
vlast last 0 pwl(0 0 2n 0 2.1667n {vdd})

* dom_ao21_1: B1 alone, and the A1-A2 stack with either input last
xfb1 low low last clk yfb1 vgnd vpwr dom_ao21_1_fast
xfa1 last high low clk yfa1 vgnd vpwr dom_ao21_1_fast
xfa2 high last low clk yfa2 vgnd vpwr dom_ao21_1_fast
xmb1 low low last clk ymb1 vgnd vpwr dom_ao21_1_mixed
xma1 last high low clk yma1 vgnd vpwr dom_ao21_1_mixed
xma2 high last low clk yma2 vgnd vpwr dom_ao21_1_mixed

* dom_and2_1: the A-B stack with either input last
xaa last high clk yaa vgnd vpwr dom_and2_1_mixed
xab high last clk yab vgnd vpwr dom_and2_1_mixed

.control
tran 1p 4n
let half = v(vpwr)[0] / 2
let tenth = v(vpwr)[0] / 10
meas tran fb1 trig v(last) val=$&half rise=1 targ v(xfb1.x) val=$&tenth fall=1
meas tran fa1 trig v(last) val=$&half rise=1 targ v(xfa1.x) val=$&tenth fall=1
meas tran fa2 trig v(last) val=$&half rise=1 targ v(xfa2.x) val=$&tenth fall=1
meas tran mb1 trig v(last) val=$&half rise=1 targ v(xmb1.x) val=$&tenth fall=1
meas tran ma1 trig v(last) val=$&half rise=1 targ v(xma1.x) val=$&tenth fall=1
meas tran ma2 trig v(last) val=$&half rise=1 targ v(xma2.x) val=$&tenth fall=1
meas tran aa trig v(last) val=$&half rise=1 targ v(xaa.x) val=$&tenth fall=1
meas tran ab trig v(last) val=$&half rise=1 targ v(xab.x) val=$&tenth fall=1

* the slowest path of each cell
compose fast values $&fb1 $&fa1 $&fa2
compose mixed values $&mb1 $&ma1 $&ma2
compose and2 values $&aa $&ab
let fast_ps = 1e12 * vecmax(fast)
let mixed_ps = 1e12 * vecmax(mixed)
let and2_ps = 1e12 * vecmax(and2)
* each cell under its own name, then the worst of them under the row's figure
echo fall_ps_dom_ao21_1_fast = $&fast_ps
echo fall_ps_dom_ao21_1_mixed = $&mixed_ps
echo fall_ps_dom_and2_1_mixed = $&and2_ps
compose every values $&fast_ps $&mixed_ps $&and2_ps
let worst = vecmax(every)
echo fall_ps = $&worst
.endc
.end
