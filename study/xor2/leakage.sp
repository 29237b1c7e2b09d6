* xor2_1 topology: leakage of both forms in each input state
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-15
.include ../../../../study/xor2/forms.sp

vvgnd vgnd 0 0
vpc vpc 0 1.8
vpt vpt 0 1.8
va a 0 0
vb b 0 0
xc a b yc vgnd vpc xor_cmos
xt a b yt vgnd vpt xor_tg

.control
foreach a_volts 0 1.8
  foreach b_volts 0 1.8
    alter va dc=$a_volts
    alter vb dc=$b_volts
    op
    echo "state A=$a_volts B=$b_volts"
    print -i(vpc)
    print -i(vpt)
  end
end
.endc
.end
