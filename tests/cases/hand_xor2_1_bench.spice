* B rising and falling with A low and with A high, then the two sleep states, on the LVS schematic
xdut a b y 0 vdd xor2_1_mixed
vdd vdd 0 1.8
cy y 0 5f
va a 0 0
vb b 0 pwl(0 0 0.4n 0 0.566667n 1.8)
.control
tran 2.5p 1.4n 0 5p
meas tran rise_low trig v(b) val=0.9 rise=1 targ v(y) val=0.9 rise=1
echo HAND arc B_rise $&rise_low
alter @va[dc] = 1.8
tran 2.5p 1.4n 0 5p
meas tran rise_high trig v(b) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo HAND arc B_rise_A $&rise_high
alter @vb[pwl] = [ 0 1.8 0.4n 1.8 0.566667n 0 ]
tran 2.5p 1.4n 0 5p
meas tran fall_high trig v(b) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo HAND arc B_fall_A $&fall_high
alter @va[dc] = 0
tran 2.5p 1.4n 0 5p
meas tran fall_low trig v(b) val=0.9 fall=1 targ v(y) val=0.9 fall=1
echo HAND arc B_fall $&fall_low
option abstol=1e-15
alter @vb[pwl] = [ 0 1.8 1n 1.8 ]
alter @va[dc] = 0
op
let leak = -i(vdd)
echo HAND leak lh $&leak
alter @va[dc] = 1.8
op
let leak = -i(vdd)
echo HAND leak hh $&leak
quit
.endc
