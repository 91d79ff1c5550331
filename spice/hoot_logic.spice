* HOOT logic with bridges

.subckt hoot_logic_a vdd vss rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b
+ force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4
+ ovr
+ params: coef=1589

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

* Set the coefficient pins from coef, a whole number from 0 to 4095 (K in
* Q0.12). The default is COEF_RESET of hoot_pkg.
vcoef0 coef_0 vss {vdd*(floor(coef/1) - 2*floor(coef/2))}
vcoef1 coef_1 vss {vdd*(floor(coef/2) - 2*floor(coef/4))}
vcoef2 coef_2 vss {vdd*(floor(coef/4) - 2*floor(coef/8))}
vcoef3 coef_3 vss {vdd*(floor(coef/8) - 2*floor(coef/16))}
vcoef4 coef_4 vss {vdd*(floor(coef/16) - 2*floor(coef/32))}
vcoef5 coef_5 vss {vdd*(floor(coef/32) - 2*floor(coef/64))}
vcoef6 coef_6 vss {vdd*(floor(coef/64) - 2*floor(coef/128))}
vcoef7 coef_7 vss {vdd*(floor(coef/128) - 2*floor(coef/256))}
vcoef8 coef_8 vss {vdd*(floor(coef/256) - 2*floor(coef/512))}
vcoef9 coef_9 vss {vdd*(floor(coef/512) - 2*floor(coef/1024))}
vcoef10 coef_10 vss {vdd*(floor(coef/1024) - 2*floor(coef/2048))}
vcoef11 coef_11 vss {vdd*(floor(coef/2048) - 2*floor(coef/4096))}
acoef [%vd(coef_11 vss) %vd(coef_10 vss) %vd(coef_9 vss) %vd(coef_8 vss)
+ %vd(coef_7 vss) %vd(coef_6 vss) %vd(coef_5 vss) %vd(coef_4 vss)
+ %vd(coef_3 vss) %vd(coef_2 vss) %vd(coef_1 vss) %vd(coef_0 vss)]
+ [coef_11_d coef_10_d coef_9_d coef_8_d coef_7_d coef_6_d
+ coef_5_d coef_4_d coef_3_d coef_2_d coef_1_d coef_0_d] hoot_logic_in

* Run the counters, the filter and the tester. The bench defines
* hoot_cosim_model, because d_cosim needs the absolute path of
* build/cosim/hoot_cosim.so, and `make cosim` writes that line to
* build/cosim/hoot_cosim_model.spice. A model line written by hand must set
* delay (10p), because d_cosim defaults to 1 ns. The library keeps its state
* in globals, so a deck can hold only one hoot_logic_a. Code and valid end on
* digital nodes inside, which a deck reaches as xlogic.code_0 and so on.
acore [coef_11_d coef_10_d coef_9_d coef_8_d coef_7_d coef_6_d
+ coef_5_d coef_4_d coef_3_d coef_2_d coef_1_d coef_0_d
+ rst_n_d test_d hold_long_d sclk_d ck_b_d r1_d r2_d tin2_d tin_b_d]
+ [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 db1_4 db1_3 db1_2 db1_1 db1_0
+ ovr force1_d force2_d sdo_d
+ code_15 code_14 code_13 code_12 code_11 code_10 code_9 code_8
+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid] hoot_cosim_model

* Drive the analog outputs like a standard cell
aout [force1_d force2_d sdo_d] [%vd(force1_v vss) %vd(force2_v vss) %vd(sdo_v vss)]
+ hoot_logic_out
.model hoot_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
rforce1 force1_v force1 2k
rforce2 force2_v force2 2k
rsdo sdo_v sdo 2k

.ends hoot_logic_a
