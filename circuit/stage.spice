* ==============================================================================
* stage.spice  Analog part of the stage, driven from controller levels
* ==============================================================================
.subckt stage inp inn vrefp vrefn ibias ph1s_in ph1_in ph1e_in ph1h_in ph2_in strobe_in boost_in sel0_in
+ sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in sel7_in sel8_in sel9_in sel10_in sel11_in sel12_in
+ sel13_in sel14_in sel15_in calp7_in calp8_in calp9_in caln7_in caln8_in caln9_in p1 p2 p3 p4 p5 p6
+ p7 p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 outp outn vdd
+ vss

* phase, strobe and calibration gate drivers
xdrv ph1s_in ph1_in ph1e_in ph1h_in ph2_in strobe_in calp7_in calp8_in calp9_in caln7_in caln8_in
+ caln9_in ph1s ph1s_b ph1 ph1_b ph1e ph1e_b ph1h ph2 ph2_b strobe cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7
+ cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd vss drivers

* boosted tap selects
xsel boost_in sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in sel7_in sel8_in sel9_in
+ sel10_in sel11_in sel12_in sel13_in sel14_in sel15_in g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12
+ g13 g14 g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss selects

* samplers
xsmpp inp xp ph1s ph1s_b vdd vss bootstrap_switch
xsmpn inn xn ph1s ph1s_b vdd vss bootstrap_switch

* ladder DAC
xdac vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 xp xn g0 g1 g2 g3 g4 g5 g6 g7 g8
+ g9 g10 g11 g12 g13 g14 g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd vss rdac

* sub-ADC
xadc xp xn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ph1h strobe p1 p2 p3 p4 p5 p6 p7
+ p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vdd vss subadc

* residue amplifier
xamp xp xn outp outn vrefp t8 ibias ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss mdac
.ends stage
