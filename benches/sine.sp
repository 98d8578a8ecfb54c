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
+ v(xdut.xana.xp) v(xdut.xana.xn) v(xdut.xana.xadc.xcmp8.inp) v(xdut.xana.xadc.xcmp8.inn)
run
write sine.raw
.endc
.end
