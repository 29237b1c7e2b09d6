* min_supply: every drawn cell through every input state, each domino cell precharged for 2 ns and then evaluated for 5 ns

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})

* inputs, set from the start of each run, so a domino cell sees them settle in precharge
va a 0 0
vb b 0 0
vc c 0 0

xf a b c clk yf vgnd vpwr dom_ao21_1_fast
xm a b c clk ym vgnd vpwr dom_ao21_1_mixed
xa a b clk ya vgnd vpwr dom_and2_1_mixed
xi a yi vgnd vpwr inv_1
xx a b yx vgnd vpwr xor2_1
xxm a b yxm vgnd vpwr xor2_1_mixed

.control
let fast_errors = 0
let mixed_errors = 0
let and2_errors = 0
let inv_errors = 0
let xor_errors = 0
let xor_mixed_errors = 0
let runs = 0
let code = 0
while code < 8
    let bit_a = floor(code / 4)
    let bit_b = floor(code / 2) - 2 * bit_a
    let bit_c = code - 4 * bit_a - 2 * bit_b
    op
    let level_a = bit_a * v(vpwr)
    let level_b = bit_b * v(vpwr)
    let level_c = bit_c * v(vpwr)
    alter @va[dc] = $&level_a
    alter @vb[dc] = $&level_b
    alter @vc[dc] = $&level_c
    tran 5p 7n
    let half = v(vpwr)[0] / 2

    * Y must be low at the end of precharge and give the function at the end of evaluate
    let ao21 = bit_a * bit_b + bit_c - bit_a * bit_b * bit_c
    meas tran fast_pre find v(yf) at=1.9n
    meas tran fast_post find v(yf) at=6.9n
    meas tran mixed_pre find v(ym) at=1.9n
    meas tran mixed_post find v(ym) at=6.9n
    meas tran and2_pre find v(ya) at=1.9n
    meas tran and2_post find v(ya) at=6.9n
    meas tran inv_post find v(yi) at=6.9n
    meas tran xor_post find v(yx) at=6.9n
    meas tran xor_mixed_post find v(yxm) at=6.9n
    let fast_errors = fast_errors + (fast_pre gt half) + abs((fast_post gt half) - ao21)
    let mixed_errors = mixed_errors + (mixed_pre gt half) + abs((mixed_post gt half) - ao21)
    let and2_errors = and2_errors + (and2_pre gt half) + abs((and2_post gt half) - bit_a * bit_b)
    let inv_errors = inv_errors + abs((inv_post gt half) - (1 - bit_a))
    let xor_errors = xor_errors + abs((xor_post gt half) - (bit_a + bit_b - 2 * bit_a * bit_b))
    let xor_mixed_errors = xor_mixed_errors + abs((xor_mixed_post gt half) - (bit_a + bit_b - 2 * bit_a * bit_b))
    let runs = runs + 1
    let code = code + 1
end

* every state must have run, or the counts mean nothing
if runs = 8
    echo errors_dom_ao21_1_fast = $&fast_errors
    echo errors_dom_ao21_1_mixed = $&mixed_errors
    echo errors_dom_and2_1_mixed = $&and2_errors
    echo errors_inv_1 = $&inv_errors
    echo errors_xor2_1 = $&xor_errors
    echo errors_xor2_1_mixed = $&xor_mixed_errors
    let total = fast_errors + mixed_errors + and2_errors + inv_errors + xor_errors + xor_mixed_errors
    echo errors = $&total
else
    echo min_supply: only $&runs of 8 input states ran
end
.endc
.end
