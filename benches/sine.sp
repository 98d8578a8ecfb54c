Basrel sine run, 100 conversions of a -1 dBFS 9.7 MHz input
* ==============================================================================
* sine.sp  Whole stage on a sine, with the controller under d_cosim
* ==============================================================================
.param tramp = 0 supply_start = 1
.include $ROOT/circuit/basrel.spice
.include $ROOT/circuit/stage.spice
.include $ROOT/circuit/subadc.spice
.include $ROOT/circuit/mdac.spice
.include $ROOT/benches/controller.inc
.include $ROOT/benches/stage.inc
.include $ROOT/benches/stage_start.inc
.include $ROOT/build/benches/sine_stimulus.inc

* 10 GOhm from every node to ground gives the nodes that float at DC (X, the
* summing nodes, the CMFB control) a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e10
.tran 100p {tzero + conversions*tconv + 2n} 0 400p

.control
* ngspice drops trtol to 1 when XSPICE devices are present; keep the default 7
set xtrtol=7
save v(inp) v(inn) v(outp) v(outn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.xana.ph1e) v(xdut.xana.ph1e_b) v(xdut.xana.ph1s_b) v(xdut.xana.ph2) v(xdut.xana.xadc.hg) v(xdut.xana.strobe)
+ v(xdut.xana.xp) v(xdut.xana.xn)
+ v(xdut.xana.t1) v(xdut.xana.t2) v(xdut.xana.t3) v(xdut.xana.t4) v(xdut.xana.t5) v(xdut.xana.t6) v(xdut.xana.t7) v(xdut.xana.t8) v(xdut.xana.t9) v(xdut.xana.t10) v(xdut.xana.t11) v(xdut.xana.t12) v(xdut.xana.t13) v(xdut.xana.t14) v(xdut.xana.t15)
+ v(xdut.xana.xadc.xcmp1.inp) v(xdut.xana.xadc.xcmp1.inn) v(xdut.xana.xadc.xcmp1.refp_local) v(xdut.xana.xadc.xcmp1.refn_local)
+ v(xdut.xana.xadc.xcmp2.inp) v(xdut.xana.xadc.xcmp2.inn) v(xdut.xana.xadc.xcmp2.refp_local) v(xdut.xana.xadc.xcmp2.refn_local)
+ v(xdut.xana.xadc.xcmp3.inp) v(xdut.xana.xadc.xcmp3.inn) v(xdut.xana.xadc.xcmp3.refp_local) v(xdut.xana.xadc.xcmp3.refn_local)
+ v(xdut.xana.xadc.xcmp4.inp) v(xdut.xana.xadc.xcmp4.inn) v(xdut.xana.xadc.xcmp4.refp_local) v(xdut.xana.xadc.xcmp4.refn_local)
+ v(xdut.xana.xadc.xcmp5.inp) v(xdut.xana.xadc.xcmp5.inn) v(xdut.xana.xadc.xcmp5.refp_local) v(xdut.xana.xadc.xcmp5.refn_local)
+ v(xdut.xana.xadc.xcmp6.inp) v(xdut.xana.xadc.xcmp6.inn) v(xdut.xana.xadc.xcmp6.refp_local) v(xdut.xana.xadc.xcmp6.refn_local)
+ v(xdut.xana.xadc.xcmp7.inp) v(xdut.xana.xadc.xcmp7.inn) v(xdut.xana.xadc.xcmp7.refp_local) v(xdut.xana.xadc.xcmp7.refn_local)
+ v(xdut.xana.xadc.xcmp8.inp) v(xdut.xana.xadc.xcmp8.inn) v(xdut.xana.xadc.xcmp8.refp_local) v(xdut.xana.xadc.xcmp8.refn_local)
+ v(xdut.xana.xadc.xcmp9.inp) v(xdut.xana.xadc.xcmp9.inn) v(xdut.xana.xadc.xcmp9.refp_local) v(xdut.xana.xadc.xcmp9.refn_local)
+ v(xdut.xana.xadc.xcmp10.inp) v(xdut.xana.xadc.xcmp10.inn) v(xdut.xana.xadc.xcmp10.refp_local) v(xdut.xana.xadc.xcmp10.refn_local)
+ v(xdut.xana.xadc.xcmp11.inp) v(xdut.xana.xadc.xcmp11.inn) v(xdut.xana.xadc.xcmp11.refp_local) v(xdut.xana.xadc.xcmp11.refn_local)
+ v(xdut.xana.xadc.xcmp12.inp) v(xdut.xana.xadc.xcmp12.inn) v(xdut.xana.xadc.xcmp12.refp_local) v(xdut.xana.xadc.xcmp12.refn_local)
+ v(xdut.xana.xadc.xcmp13.inp) v(xdut.xana.xadc.xcmp13.inn) v(xdut.xana.xadc.xcmp13.refp_local) v(xdut.xana.xadc.xcmp13.refn_local)
+ v(xdut.xana.xadc.xcmp14.inp) v(xdut.xana.xadc.xcmp14.inn) v(xdut.xana.xadc.xcmp14.refp_local) v(xdut.xana.xadc.xcmp14.refn_local)
+ v(xdut.xana.xadc.xcmp15.inp) v(xdut.xana.xadc.xcmp15.inn) v(xdut.xana.xadc.xcmp15.refp_local) v(xdut.xana.xadc.xcmp15.refn_local)
run
write sine.raw
.endc
.end
