* ==============================================================================
* controller.inc  Conversion controller as an Icarus d_cosim view
* ==============================================================================

.subckt controller clk rst_n cal cal_code3 cal_code2 cal_code1 cal_code0
+ cal_level2 cal_level1 cal_level0
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ ph1 ph1s ph1e ph1h ph2 strobe
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ boost calp7 calp8 calp9 caln7 caln8 caln9 code3 code2 code1 code0
+ vdd vss

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* CLK is a digital node, from a digital source in the deck, so that each edge
* reaches the controller when it happens rather than at the next analog
* timepoint. The bridges follow the corner's .param vdd rather than the vdd
* node, so a deck that ramps its supply sees full-swing controller outputs from
* t = 0. The output bridges drive from ground, so vss must be node 0 in the deck.
*   rise_delay, fall_delay  30 ps   first gate behind the input pin
*   delay                   250 ps  flip-flop clock to output and one gate, slow corner
*   t_rise, t_fall          60 ps   full edge of a 4x output buffer into 20 fF, slow corner
.model ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=30p fall_delay=30p
.model ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/basrel_ctrl.vvp"] delay=250p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=60p t_fall=60p

* SEL and BOOST pass more logic than the clocked outputs, so each adds its gate
* delay on top of the 250 ps: rise from a comparator edge, fall from PH2. The
* values are printed by sizing/controller_timing.py (the controller mapped to
* the kit's cells and timed by OpenSTA in its slow, typical and fast libraries).
* Only .param vdd tells the corners apart in a deck, so it picks the value:
* ss_cold below 1.14 V, ff_hot above 1.26 V and tt between.
.param sel_rise   = {vdd < 1.14 ? 1.40n : vdd > 1.26 ? 0.45n : 0.80n}
.param sel_fall   = {vdd < 1.14 ? 0.68n : vdd > 1.26 ? 0.15n : 0.34n}
.param boost_rise = {vdd < 1.14 ? 1.84n : vdd > 1.26 ? 0.62n : 1.07n}
.param boost_fall = {vdd < 1.14 ? 1.44n : vdd > 1.26 ? 0.47n : 0.82n}
.model ctrl_sel   d_buffer rise_delay={sel_rise}   fall_delay={sel_fall}
.model ctrl_boost d_buffer rise_delay={boost_rise} fall_delay={boost_fall}

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------
* Order matches basrel_cosim: in_ctrl[9:0], then in_cmp[29:0] as p15..p1, n15..n1.
abridge_in
+ [ rst_n cal cal_code3 cal_code2 cal_code1 cal_code0 cal_level2 cal_level1 cal_level0
+   p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1
+   n15 n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 ]
+ [ rst_n_d cal_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d
+   cal_level2_d cal_level1_d cal_level0_d
+   p15_d p14_d p13_d p12_d p11_d p10_d p9_d p8_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d
+   n15_d n14_d n13_d n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d ]
+ ctrl_in

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Each node list maps to its vectors most significant bit first, the clocked
* outputs before the selects.
acosim
+ [ clk rst_n_d cal_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d
+   cal_level2_d cal_level1_d cal_level0_d
+   p15_d p14_d p13_d p12_d p11_d p10_d p9_d p8_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d
+   n15_d n14_d n13_d n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d ]
+ [ ph1_d ph1s_d ph1e_d ph1h_d ph2_d strobe_d calp9_d calp8_d calp7_d caln9_d caln8_d caln7_d
+   code3_d code2_d code1_d code0_d
+   sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+   sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d boost_d ]
+ ctrl_rtl

* ------------------------------------------------------------------------------
* Select path delay
* ------------------------------------------------------------------------------
asel0  sel0_d  sel0_g  ctrl_sel
asel1  sel1_d  sel1_g  ctrl_sel
asel2  sel2_d  sel2_g  ctrl_sel
asel3  sel3_d  sel3_g  ctrl_sel
asel4  sel4_d  sel4_g  ctrl_sel
asel5  sel5_d  sel5_g  ctrl_sel
asel6  sel6_d  sel6_g  ctrl_sel
asel7  sel7_d  sel7_g  ctrl_sel
asel8  sel8_d  sel8_g  ctrl_sel
asel9  sel9_d  sel9_g  ctrl_sel
asel10 sel10_d sel10_g ctrl_sel
asel11 sel11_d sel11_g ctrl_sel
asel12 sel12_d sel12_g ctrl_sel
asel13 sel13_d sel13_g ctrl_sel
asel14 sel14_d sel14_g ctrl_sel
asel15 sel15_d sel15_g ctrl_sel
aboost boost_d boost_g ctrl_boost

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------
abridge_out
+ [ ph1_d ph1s_d ph1e_d ph1h_d ph2_d strobe_d
+   sel15_g sel14_g sel13_g sel12_g sel11_g sel10_g sel9_g sel8_g
+   sel7_g sel6_g sel5_g sel4_g sel3_g sel2_g sel1_g sel0_g
+   boost_g calp9_d calp8_d calp7_d caln9_d caln8_d caln7_d
+   code3_d code2_d code1_d code0_d ]
+ [ ph1 ph1s ph1e ph1h ph2 strobe
+   sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+   boost calp9 calp8 calp7 caln9 caln8 caln7
+   code3 code2 code1 code0 ]
+ ctrl_out

.ends controller
