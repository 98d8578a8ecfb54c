Basrel power over ten conversions of the sine
* ==============================================================================
* power.sp  Supply and ladder power
* ==============================================================================
.param tramp = 0 supply_start = 1
.include $ROOT/circuit/basrel.spice
.include $ROOT/circuit/stage.spice
.include $ROOT/circuit/subadc.spice
.include $ROOT/circuit/mdac.spice
.include $ROOT/benches/controller.inc
.include $ROOT/benches/stage.inc
.include $ROOT/benches/stage_start.inc
.include $ROOT/build/benches/power_stimulus.inc

* 10 GOhm from every node to ground gives the nodes that float at DC (X, the
* summing nodes, the CMFB control) a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e10
.tran 100p {tzero + conversions*tconv + 2n} 0 400p

.control
* ngspice drops trtol to 1 when XSPICE devices are present; keep the default 7
set xtrtol=7
save i(vdd) i(vrefp) v(xdut.xana.ph1e)
run
write power.raw
.endc
.end
