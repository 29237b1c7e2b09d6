* keeper_hold: the dynamic node of every drawn domino cell with CLK stopped high for 100 us

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vhigh high 0 {vdd}
vlow low 0 0

* CLK precharges X for 2 ns, then stays high
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})

* every input state that leaves X high; the worst has one series device off and the
* others on, so each state with a single device off is here as well as all low
xf000 low low low clk yf000 vgnd vpwr dom_ao21_1_fast
xf010 low high low clk yf010 vgnd vpwr dom_ao21_1_fast
xf100 high low low clk yf100 vgnd vpwr dom_ao21_1_fast
xm000 low low low clk ym000 vgnd vpwr dom_ao21_1_mixed
xm010 low high low clk ym010 vgnd vpwr dom_ao21_1_mixed
xm100 high low low clk ym100 vgnd vpwr dom_ao21_1_mixed
xa00 low low clk ya00 vgnd vpwr dom_and2_1_mixed
xa01 low high clk ya01 vgnd vpwr dom_and2_1_mixed
xa10 high low clk ya10 vgnd vpwr dom_and2_1_mixed

.control
tran 10n 100u 0 100n
let supply = v(vpwr)[0]
meas tran f000 min v(xf000.x) from=10n to=100u
meas tran f010 min v(xf010.x) from=10n to=100u
meas tran f100 min v(xf100.x) from=10n to=100u
meas tran m000 min v(xm000.x) from=10n to=100u
meas tran m010 min v(xm010.x) from=10n to=100u
meas tran m100 min v(xm100.x) from=10n to=100u
meas tran a00 min v(xa00.x) from=10n to=100u
meas tran a01 min v(xa01.x) from=10n to=100u
meas tran a10 min v(xa10.x) from=10n to=100u

* the kit's models define a two-argument min, so the lowest of a vector is vecmin
compose fast values $&f000 $&f010 $&f100
compose mixed values $&m000 $&m010 $&m100
compose and2 values $&a00 $&a01 $&a10
let fast_pct = 100 * vecmin(fast) / supply
let mixed_pct = 100 * vecmin(mixed) / supply
let and2_pct = 100 * vecmin(and2) / supply
* each cell under its own name, then the worst of them under the row's figure
echo dyn_min_pct_dom_ao21_1_fast = $&fast_pct
echo dyn_min_pct_dom_ao21_1_mixed = $&mixed_pct
echo dyn_min_pct_dom_and2_1_mixed = $&and2_pct
compose every values $&fast_pct $&mixed_pct $&and2_pct
let worst = vecmin(every)
echo dyn_min_pct = $&worst
.endc
.end
