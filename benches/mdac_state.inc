* ==============================================================================
* mdac_state.inc  Common-mode feedback state at the start of a run
* ==============================================================================
* From the operating point, with the controller in reset and every switch
* open, the CMFB control node and refresh capacitors start anywhere, and the
* common-mode loop then takes four to eight conversions to settle. The run
* starts them instead at the levels they hold at the start of a conversion
* once settled (settle run, schematic with the extracted rdac, tt, ss_cold and
* ff_hot), so that two warm-up conversions suffice. Only .param vdd tells the
* corners apart in a deck, so it picks the column.
*                            ss_cold   tt       ff_hot
.param ctrl_start     = {vdd < 1.14 ? 0.3436 : vdd > 1.26 ? 0.6854 : 0.5068}
.param refresh_a      = {vdd < 1.14 ? 0.4768 : vdd > 1.26 ? 0.4338 : 0.4643}
.param refresh_b      = {vdd < 1.14 ? 0.2151 : vdd > 1.26 ? 0.5027 : 0.3608}
.ic v(xdut.xana.xamp.ctrl)={ctrl_start}
+   v(xdut.xana.xamp.xcmfb.rap)={refresh_a} v(xdut.xana.xamp.xcmfb.ran)={refresh_a}
+   v(xdut.xana.xamp.xcmfb.rbp)={refresh_b} v(xdut.xana.xamp.xcmfb.rbn)={refresh_b}
