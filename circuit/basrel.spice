* ==============================================================================
* basrel.spice  Basrel first stage, top cell
* ==============================================================================
.subckt basrel inp inn vrefp vrefn ibias clk rst_n cal cal_code3 cal_code2 cal_code1 cal_code0
+ cal_level2 cal_level1 cal_level0 outp outn code3 code2 code1 code0 vdd vss

* controller, the RTL under d_cosim
xctrl clk rst_n cal cal_code3 cal_code2 cal_code1 cal_code0 cal_level2 cal_level1 cal_level0 p1 p2
+ p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ ph1_in ph1s_in ph1e_in ph1h_in ph2_in strobe_in sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in
+ sel7_in sel8_in sel9_in sel10_in sel11_in sel12_in sel13_in sel14_in sel15_in boost_in calp7_in
+ calp8_in calp9_in caln7_in caln8_in caln9_in code3 code2 code1 code0 vdd vss controller

* analog stage
xana inp inn vrefp vrefn ibias ph1s_in ph1_in ph1e_in ph1h_in ph2_in strobe_in boost_in sel0_in sel1_in
+ sel2_in sel3_in sel4_in sel5_in sel6_in sel7_in sel8_in sel9_in sel10_in sel11_in sel12_in
+ sel13_in sel14_in sel15_in calp7_in calp8_in calp9_in caln7_in caln8_in caln9_in p1 p2 p3 p4 p5 p6
+ p7 p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 outp outn vdd
+ vss stage
.ends basrel
