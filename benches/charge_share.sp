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

* the top input: a straight ramp at the fastest slew of the Liberty index, 20% to 80%,
* starting at top_at, which the control block sweeps
.param slew = 0.01n
.param ramp = {slew / 0.6}
.param top_at = 5n
vtop top 0 pwl(0 0 {top_at} 0 {top_at + ramp} {vdd})

* dom_ao21_1: A2 opens onto N1 with A1 and B1 low
xf bottom top low clk yf vgnd vpwr dom_ao21_1_fast
xm bottom top low clk ym vgnd vpwr dom_ao21_1_mixed

* dom_and2_1: A opens onto N1 with B low
xa top bottom clk ya vgnd vpwr dom_and2_1_mixed

.control
* The droop depends on when the top input rises after CLK: at ss it peaks about 0.3 ns
* after the clock edge and is 0.3 to 0.5% of VDD less by 5 ns. So the start is swept, and
* each cell's worst must fall inside the sweep, or the bench prints no row figure.
* Steps of at most 1 ps put 16 of them on the top input's ramp. Against steps of at most
* 0.1 ps every droop moved by less than 0.01% of VDD.
let fast_worst = 0
let mixed_worst = 0
let and2_worst = 0
let fast_at = 0
let mixed_at = 0
let and2_at = 0
let runs = 0
foreach start 4.1n 4.15n 4.2n 4.25n 4.3n 4.35n 4.4n 4.5n 4.7n 5n
    alterparam top_at = $start
    reset
    tran 1p 7n 0 1p
    let supply = v(vpwr)[0]
    meas tran fast_min min v(xf.x) from=$start to=7n
    meas tran mixed_min min v(xm.x) from=$start to=7n
    meas tran and2_min min v(xa.x) from=$start to=7n
    let fast_pct = 100 * (supply - fast_min) / supply
    let mixed_pct = 100 * (supply - mixed_min) / supply
    let and2_pct = 100 * (supply - and2_min) / supply
    echo droop at $start: $&fast_pct $&mixed_pct $&and2_pct
    if fast_pct > fast_worst
        let fast_worst = fast_pct
        let fast_at = runs
    end
    if mixed_pct > mixed_worst
        let mixed_worst = mixed_pct
        let mixed_at = runs
    end
    if and2_pct > and2_worst
        let and2_worst = and2_pct
        let and2_at = runs
    end
    let runs = runs + 1
end

* each cell under its own name, then the worst of them under the row's figure
compose places values $&fast_at $&mixed_at $&and2_at
if runs = 10 & vecmin(places) > 0 & vecmax(places) < 9
    echo droop_pct_dom_ao21_1_fast = $&fast_worst
    echo droop_pct_dom_ao21_1_mixed = $&mixed_worst
    echo droop_pct_dom_and2_1_mixed = $&and2_worst
    compose every values $&fast_worst $&mixed_worst $&and2_worst
    let worst = vecmax(every)
    echo droop_pct = $&worst
else
    echo charge_share: a cell's worst droop lies at an end of the sweep, or not every run ran
end
.endc
.end
