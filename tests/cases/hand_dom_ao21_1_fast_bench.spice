* Bench of dom_ao21_1_fast at 1.8 V with A1 and A2 high, B1 low, a 4 fF load and 0.08 ns clock slews (20% to 80%)
.option gmin=1e-15

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vhigh high 0 1.8
vlow low 0 0

* clock: low until 1 ns, up over 0.1333 ns, down again at 4 ns
vclk clk 0 pwl(0 0 1n 0 1.133333n 1.8 4n 1.8 4.133333n 0)
xarc high high low clk y vgnd vpwr dom_ao21_1_fast
cy y 0 4f

* leakage with A1 and CLK high, A2 and B1 low, on its own supply. The node X has two
* stable points here, so X and Y are started as the precharge leaves them. The op runs
* with abstol at 1 fA, because the default 1 pA is a large part of a few pA.
vleak sleak 0 1.8
xleak high low low high yleak vgnd sleak dom_ao21_1_fast
.nodeset v(xleak.x)=1.8 v(yleak)=0

.control
option abstol=1e-15
op
echo HAND leak $&i(vleak)
tran 1p 6n 0 1p
meas tran rise_delay trig v(clk) val=0.9 rise=1 targ v(y) val=0.9 rise=1
meas tran fall_delay trig v(clk) val=0.9 fall=1 targ v(y) val=0.9 fall=1
echo HAND arc rise $&rise_delay
echo HAND arc fall $&fall_delay
quit
.endc
