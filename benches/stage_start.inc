* ==============================================================================
* stage_start.inc  Stage runs start from the settled MDAC levels
* ==============================================================================
.include $ROOT/benches/start_state.inc
.ic v(xdut.xana.xamp.ctrl)={ctrl_start}
+   v(xdut.xana.xamp.xcmfb.rap)={refresh_a} v(xdut.xana.xamp.xcmfb.ran)={refresh_a}
+   v(xdut.xana.xamp.xcmfb.rbp)={refresh_b} v(xdut.xana.xamp.xcmfb.rbn)={refresh_b}
