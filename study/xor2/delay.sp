* xor2_1 topology: B-arc delays of both forms, from an ideal ramp and from the carry's driver
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15
.include ../../../../study/xor2/forms.sp

vvgnd vgnd 0 0
vvpwr vpwr 0 1.8
* B rises at 1 ns and falls at 4 ns with A low, and again at 8 and 11 ns after A rises at 6 ns
vb bi 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0 8n 0 8.1n 1.8 11n 1.8 11.1n 0)
va a 0 pwl(0 0 6n 0 6.1n 1.8)
vbn bn_in 0 pwl(0 1.8 1n 1.8 1.1n 0 4n 0 4.1n 1.8 8n 1.8 8.1n 0 11n 0 11.1n 1.8)

* each form twice: B from an ideal ramp, and B from the driver
xcmos_r a bi y_cr vgnd vpwr xor_cmos
xtg_r a bi y_tr vgnd vpwr xor_tg
xdc bn_in b_c vgnd vpwr driver
xcmos_d a b_c y_cd vgnd vpwr xor_cmos
xdt bn_in b_t vgnd vpwr driver
xtg_d a b_t y_td vgnd vpwr xor_tg
c1 y_cr 0 5f
c2 y_tr 0 5f
c3 y_cd 0 5f
c4 y_td 0 5f

.control
set wr_singlescale
tran 1p 14n
* cr and tr: CMOS and transmission gates with B from the ramp; cd and td: with B from the driver
meas tran cr_a0_rise trig v(bi) val=0.9 rise=1 targ v(y_cr) val=0.9 rise=1
meas tran cr_a0_fall trig v(bi) val=0.9 fall=1 targ v(y_cr) val=0.9 fall=1
meas tran cr_a1_rise trig v(bi) val=0.9 rise=2 targ v(y_cr) val=0.9 fall=2
meas tran cr_a1_fall trig v(bi) val=0.9 fall=2 targ v(y_cr) val=0.9 rise=3
meas tran tr_a0_rise trig v(bi) val=0.9 rise=1 targ v(y_tr) val=0.9 rise=1
meas tran tr_a0_fall trig v(bi) val=0.9 fall=1 targ v(y_tr) val=0.9 fall=1
meas tran tr_a1_rise trig v(bi) val=0.9 rise=2 targ v(y_tr) val=0.9 fall=2
meas tran tr_a1_fall trig v(bi) val=0.9 fall=2 targ v(y_tr) val=0.9 rise=3
meas tran cd_a0_rise trig v(b_c) val=0.9 rise=1 targ v(y_cd) val=0.9 rise=1
meas tran cd_a0_fall trig v(b_c) val=0.9 fall=1 targ v(y_cd) val=0.9 fall=1
meas tran cd_a1_rise trig v(b_c) val=0.9 rise=2 targ v(y_cd) val=0.9 fall=2
meas tran cd_a1_fall trig v(b_c) val=0.9 fall=2 targ v(y_cd) val=0.9 rise=3
meas tran td_a0_rise trig v(b_t) val=0.9 rise=1 targ v(y_td) val=0.9 rise=1
meas tran td_a0_fall trig v(b_t) val=0.9 fall=1 targ v(y_td) val=0.9 fall=1
meas tran td_a1_rise trig v(b_t) val=0.9 rise=2 targ v(y_td) val=0.9 fall=2
meas tran td_a1_fall trig v(b_t) val=0.9 fall=2 targ v(y_td) val=0.9 rise=3
.endc
.end
