* HOOT logic with bridges

.subckt hoot_logic_a vdd vss rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b
+ force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4
+ ovr

* Load each input with a gate and its wire
crst_n rst_n vss 3f
ctest test vss 3f
chold_long hold_long vss 3f
csclk sclk vss 3f
cck_b ck_b vss 3f
cr1 r1 vss 3f
cr2 r2 vss 3f
ctin2 tin2 vss 3f
ctin_b tin_b vss 3f

* Slice the inputs at half the supply
ain [%vd(rst_n vss) %vd(test vss) %vd(hold_long vss) %vd(sclk vss) %vd(ck_b vss)
+ %vd(r1 vss) %vd(r2 vss) %vd(tin2 vss) %vd(tin_b vss)]
+ [rst_n_d test_d hold_long_d sclk_d ck_b_d r1_d r2_d tin2_d tin_b_d] hoot_logic_in
.model hoot_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=5p fall_delay=5p

* Run the counters and the tester. The bench defines hoot_cosim_model, because
* d_cosim needs the absolute path of build/cosim/hoot_cosim.so, and `make cosim`
* writes that line to build/cosim/hoot_cosim_model.spice. A model line written
* by hand must set delay (10p), because d_cosim defaults to 1 ns. The library
* keeps its state in globals, so a deck can hold only one hoot_logic_a.
acore [rst_n_d test_d hold_long_d sclk_d ck_b_d r1_d r2_d tin2_d tin_b_d]
+ [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 db1_4 db1_3 db1_2 db1_1 db1_0
+ ovr force1_d force2_d sdo_d] hoot_cosim_model

* Drive the analog outputs like a standard cell
aout [force1_d force2_d sdo_d] [%vd(force1_v vss) %vd(force2_v vss) %vd(sdo_v vss)]
+ hoot_logic_out
.model hoot_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
rforce1 force1_v force1 2k
rforce2 force2_v force2 2k
rsdo sdo_v sdo 2k

.ends hoot_logic_a
