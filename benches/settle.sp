Basrel X settling, largest steps at both ladder ends and mid-ladder
* ==============================================================================
* settle.sp  Node X against its tap after the decision
* ==============================================================================
.param tramp = 0 supply_start = 1
.include $ROOT/circuit/basrel.spice
.include $ROOT/circuit/stage.spice
.include $ROOT/circuit/subadc.spice
.include $ROOT/circuit/mdac.spice
.include $ROOT/benches/controller.inc
.include $ROOT/benches/stage.inc
.include $ROOT/benches/stage_start.inc
.include $ROOT/build/benches/settle_stimulus.inc
.csparam tmeasure = {tzero + warmup * tconv}

* X is judged to 0.25 mV, so the measured conversions run at reltol 1e-5 and
* vntol 0.1 uV; the warm-up conversions run at 1e-3. 10 GOhm from every node to
* ground gives the nodes that float at DC (X, the summing nodes, the CMFB
* control) a path for the operating point.
.options method=gear reltol=1e-3 rshunt=1e10
.tran 50p {tzero + conversions*tconv + 2n} 0 200p

.control
* ngspice drops trtol to 1 when XSPICE devices are present; keep the default 7
set xtrtol=7
save v(inp) v(inn) v(outp) v(outn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.xana.ph1e) v(xdut.xana.ph2) v(xdut.xana.strobe) v(xdut.xana.xp) v(xdut.xana.xn)
+ v(cal) v(cal_level0) v(cal_level1) v(cal_level2)
+ v(xdut.xana.t1) v(xdut.xana.t2) v(xdut.xana.t3) v(xdut.xana.t4) v(xdut.xana.t5) v(xdut.xana.t6) v(xdut.xana.t7) v(xdut.xana.t8)
+ v(xdut.xana.t9) v(xdut.xana.t10) v(xdut.xana.t11) v(xdut.xana.t12) v(xdut.xana.t13) v(xdut.xana.t14) v(xdut.xana.t15)
+ v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8)
+ v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12) v(xdut.p13) v(xdut.p14) v(xdut.p15)
+ v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(xdut.n8)
+ v(xdut.n9) v(xdut.n10) v(xdut.n11) v(xdut.n12) v(xdut.n13) v(xdut.n14) v(xdut.n15)

stop when time = $&tmeasure
run
option reltol=1e-5 vntol=1e-7
resume
write settle.raw
.endc
.end
