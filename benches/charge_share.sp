* charge_share: droop of X when the top device of a stack opens onto a discharged inner node

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vlow low 0 0

* CLK: precharge, an evaluate that empties the stack below the top device, a precharge,
* then the evaluate in which the top input rises alone
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd})

* the bottom input is high through the first evaluate and the precharge after it, so
* the inner node follows the foot down, and it falls before the second evaluate
vbottom bottom 0 pwl(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.05n 0)
vtop top 0 pwl(0 0 5n 0 5.05n {vdd})

* dom_ao21_1: A2 opens onto N1 with A1 and B1 low
xf bottom top low clk yf vgnd vpwr dom_ao21_1_fast
xm bottom top low clk ym vgnd vpwr dom_ao21_1_mixed

* dom_and2_1: A opens onto N1 with B low
xa top bottom clk ya vgnd vpwr dom_and2_1_mixed

.control
tran 1p 7n
let supply = v(vpwr)[0]
meas tran fast_min min v(xf.x) from=5n to=7n
meas tran mixed_min min v(xm.x) from=5n to=7n
meas tran and2_min min v(xa.x) from=5n to=7n
let fast_pct = 100 * (supply - fast_min) / supply
let mixed_pct = 100 * (supply - mixed_min) / supply
let and2_pct = 100 * (supply - and2_min) / supply
* each cell under its own name, then the worst of them under the row's figure
echo droop_pct_dom_ao21_1_fast = $&fast_pct
echo droop_pct_dom_ao21_1_mixed = $&mixed_pct
echo droop_pct_dom_and2_1_mixed = $&and2_pct
compose every values $&fast_pct $&mixed_pct $&and2_pct
let worst = vecmax(every)
echo droop_pct = $&worst
.endc
.end
