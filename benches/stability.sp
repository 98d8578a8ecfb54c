Basrel MDAC loop stability in the amplify phase at three residues
* ==============================================================================
* stability.sp  MDAC loop gains in PH2 by Tian's method
* ==============================================================================
.include $ROOT/circuit/mdac.spice
.include $ROOT/benches/start_state.inc

.param tconv  = {1u / fs_msps}
.param tick   = {tconv / 16}
.param edge   = 60p
.param vd     = 0
.param rpath  = 10Meg
.param dtp    = {vrefp}
.param dtn    = {vrefp}
.param dcp    = {vdd - 0.75 - vcm}
.param dcn    = {vdd - 0.75 - vcm}
.param dg     = {1.2 * vdd}
.param selected = 1
.param warmup = 3
.csparam tconv  = {tconv}
.csparam tick   = {tick}
.csparam tsample = {warmup * tconv + 15 * tick}

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------
vdd    vdd      0      {vdd}
vrefp  refp_src 0      {vrefp}
vrefn  refn_src 0      {vrefn}
rrefp  refp_src vrefp  20
rrefn  refn_src vrefn  20
ibias  vdd      ibias  20u
vinp   inp_src  0      {vcm + vd / 2}
vinn   inn_src  0      {vcm - vd / 2}
rinp   inp_src  inp    50
rinn   inn_src  inn    50

* ------------------------------------------------------------------------------
* Controller levels
* ------------------------------------------------------------------------------
* Clocked in the transient; the dc values hold the PH2 state, with code 8
* selected, for the operating point and AC. With selected = 0 they hold the
* PH2 state before the select, X floating on its sample.
vph1   ph1_in   0  dc 0     pulse(0 {vdd} 0 {edge} {edge} {7*tick} {tconv})
vph2   ph2_in   0  dc {vdd} pulse(0 {vdd} {7.5*tick} {edge} {edge} {8*tick-edge} {tconv})
vsel   sel_in   0  dc {selected*vdd} pulse(0 {vdd} {8.5*tick} {edge} {edge} {7*tick+0.45n} {tconv})

* ------------------------------------------------------------------------------
* Stage without the controller and the comparators
* ------------------------------------------------------------------------------
* The comparators' hold switches are open in PH2 and add about 70 fF of
* junction to the 1.4 pF on each side of X; they are left out, because the
* fifteen comparators would double the cost of the bench.
xdrv   ph1_in ph1_in ph1_in ph1_in ph2_in 0 0 0 0 0 0 0 ph1s ph1s_b ph1 ph1_b ph1e ph1e_b ph1h
+      ph2 ph2_b strobe cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd 0 drivers
xsel   sel_in 0 0 0 0 0 0 0 0 sel_in 0 0 0 0 0 0 0 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14
+      g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd 0 selects
xsmpp  inp xp ph1s ph1s_b vdd 0 bootstrap_switch
xsmpn  inn xn ph1s ph1s_b vdd 0 bootstrap_switch
xdac   vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 xp xn g0 g1 g2 g3 g4 g5 g6 g7
+      g8 g9 g10 g11 g12 g13 g14 g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14
+      gb15 cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd 0 rdac

* ------------------------------------------------------------------------------
* MDAC
* ------------------------------------------------------------------------------
* The cells are joined as in the mdac parent, with Tian probes at the OTA
* outputs for the differential and the common-mode loop.
xcore  xp     xn     tp     tn   outp outn vrefp ph1 ph1_b ph1e ph1e_b vdd 0 mdac_core
xota   tn     tp     oap    oan  ctrl vbfold vbpc vbnc ibias vbp2 ph1 ph1_b vdd 0 ota
xcmfb  outp   outn   ctrl   t8   vbc  ph1 ph1_b ph2 ph2_b vdd 0 cmfb
xbias  ibias  vbfold vbpc   vbnc vbc  vbp2 vdd 0 bias

vprp   outp   oap    dc 0 ac 0
vprn   outn   oan    dc 0 ac 0
iinp   0      outp   dc 0 ac 0
iinn   0      outn   dc 0 ac 0

* back-end load
xclp   outp   0      cap_cmim w=16.3u l=16.3u
xcln   outn   0      cap_cmim w=16.3u l=16.3u

* ------------------------------------------------------------------------------
* DC paths of floating nodes
* ------------------------------------------------------------------------------
* The summing nodes return through the differential output, with their common
* mode held at the transient's level; tied to the outputs they would also admit
* a latched state with the input pair off. The control node returns to the
* output common mode, the boosted select line to its lifted level, and X,
* which every switch leaves at the transient's start, to the input. Each
* path has a source set from the transient, so the operating point keeps both
* loops closed at DC; the first operating point, which only reads the ladder,
* starts them from estimates. The paths are 1 TOhm in the transient and 10 MOhm for the
* operating points and AC (open above 100 kHz), because the off switches leak
* some pA and would pull a node held by 1 TOhm far from its transient level.
etp    ptp1   0      outp   outn 0.5
vdtp   ptp    ptp1   dc {dtp}
rdtp   tp     ptp    {rpath}
etn    ptn1   0      outn   outp 0.5
vdtn   ptn    ptn1   dc {dtn}
rdtn   tn     ptn    {rpath}
rdcp   ctrl   pcp    {2*rpath}
vdcp   pcp    outp   dc {dcp}
rdcn   ctrl   pcn    {2*rpath}
vdcn   pcn    outn   dc {dcn}
vdg    pg     0      dc {dg}
rdg    g8     pg     {rpath}
rdxp   xp     inp    {rpath}
rdxn   xn     inn    {rpath}

* The common-mode loop starts from its settled levels, so three conversions
* bring the transient to its PH2 state.
.ic v(ctrl)={ctrl_start} v(xcmfb.rap)={refresh_a} v(xcmfb.ran)={refresh_a}
+   v(xcmfb.rbp)={refresh_b} v(xcmfb.rbn)={refresh_b}

* Node guesses for the operating point, replaced by the transient's levels
* before it runs. Without them the operating point can settle elsewhere.
.param n_tp    = {vrefp}
.param n_tn    = {vrefp}
.param n_outp  = {vcm}
.param n_outn  = {vcm}
.param n_ctrl  = {vdd-0.75}
.param n_o1p   = 0.5
.param n_o1n   = 0.5
.param n_fp    = {vdd-0.28}
.param n_fn    = {vdd-0.28}
.param n_tail  = 0.35
.param n_gtail = 0.45
.nodeset v(tp)={n_tp} v(tn)={n_tn} v(outp)={n_outp} v(outn)={n_outn} v(ctrl)={n_ctrl}
+ v(xota.o1p)={n_o1p} v(xota.o1n)={n_o1n} v(xota.fp)={n_fp} v(xota.fn)={n_fn} v(xota.tail)={n_tail} v(xota.gtail)={n_gtail}
* 1 TOhm from every node to ground gives the nodes that float while every
* switch is open a path for the operating point; its currents move the
* operating point by under 1 mV through the 10 MOhm paths.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save tp tn outp outn ctrl oap oan i(vprp) i(vprn) xp xn t7 t8 g8 xota.o1p xota.o1n xota.fp xota.fn xota.tail xota.gtail

* Loop bookkeeping lives in the const plot; each analysis makes a plot of its
* own, whose figures are carried over as variables.
let residues = vector(3)
let residues[0] = -0.5
let residues[1] = 0
let residues[2] = 0.5
let dm_margins = vector(3)
let cm_margins = vector(3)
let residues_mv = vector(3)
let found = 0
let index = 0

* ------------------------------------------------------------------------------
* Ladder level of code 8
* ------------------------------------------------------------------------------
* The input for each residue is the DAC level plus residue / 8, with the DAC
* level read from the ladder in this run.
op
let dac_op = v(t8) - v(t7)
let dac_mv = 1000 * dac_op
echo "dac_level_mv = $&dac_mv"
set dac = "$&dac_op"

* Passes 0 to 2 take the three residues; pass 3 repeats the last one with the
* select off, X floating on its sample as between the strobe and the select,
* where the feedback factor is higher.
while const.index lt 4
  setplot const
  if index eq 3
    alterparam selected = 0
    reset
  else
  let vdin = $dac + residues[index] / 8
  let target_mv = 1000 * residues[index]
  set target = "$&target_mv"
  alterparam vd = $&vdin
  reset

* --------------------------------------------------------------------------
* Transient to the PH2 state
* --------------------------------------------------------------------------
* The transient's operating point keeps the 10 MOhm paths, since with 1 TOhm
* it failed at ss, 1.08 V and 85 C. They rise to 1 TOhm half a tick in, while
* the samplers still hold X to the input.
  let topen = tick / 2
  stop when time > $&topen
  tran 100p $&tsample 0 400p
  foreach path rdtp rdtn rdcp rdcn rdg rdxp rdxn
    alter $path = 1e12
  end
  delete all
  resume
  meas tran tp_tran   find v(tp)   at=$&tsample
  meas tran tn_tran   find v(tn)   at=$&tsample
  meas tran outp_tran find v(outp) at=$&tsample
  meas tran outn_tran find v(outn) at=$&tsample
  meas tran ctrl_tran find v(ctrl) at=$&tsample
  meas tran g_tran    find v(g8)   at=$&tsample
  meas tran o1p_tran  find v(xota.o1p) at=$&tsample
  meas tran o1n_tran  find v(xota.o1n) at=$&tsample
  meas tran fp_tran   find v(xota.fp) at=$&tsample
  meas tran fn_tran   find v(xota.fn) at=$&tsample
  meas tran tail_tran find v(xota.tail) at=$&tsample
  meas tran gt_tran   find v(xota.gtail) at=$&tsample
  set ptran = $curplot
  let residue_mv = 1000 * (outp_tran - outn_tran)
  set residue = "$&residue_mv"

* A transient that failed or stopped early, or missed its residue by more than
* the stage offset allows, leaves this residue without margins.
  set usable = 0
  let reached = time[length(time) - 1]
  let missed = abs(residue_mv - $target)
  let good_run = (reached gt 0.999 * tsample) & (missed lt 60)
  if good_run
    set usable = 1
  else
    echo "error: the transient for a residue of $target mV gave $&residue_mv mV"
  end

  let dtpv = tp_tran - (outp_tran - outn_tran) / 2
  let dtnv = tn_tran - (outn_tran - outp_tran) / 2
  let dcpv = ctrl_tran - outp_tran
  let dcnv = ctrl_tran - outn_tran
  alterparam dtp = $&dtpv
  alterparam dtn = $&dtnv
  alterparam dcp = $&dcpv
  alterparam dcn = $&dcnv
  alterparam dg = $&g_tran
  alterparam rpath = 10Meg
  alterparam n_tp = $&tp_tran
  alterparam n_tn = $&tn_tran
  alterparam n_outp = $&outp_tran
  alterparam n_outn = $&outn_tran
  alterparam n_ctrl = $&ctrl_tran
  alterparam n_o1p = $&o1p_tran
  alterparam n_o1n = $&o1n_tran
  alterparam n_fp = $&fp_tran
  alterparam n_fn = $&fn_tran
  alterparam n_tail = $&tail_tran
  alterparam n_gtail = $&gt_tran
  reset
  end

* --------------------------------------------------------------------------
* Operating point in PH2, against the transient
* --------------------------------------------------------------------------
  op
  let out_dm_op = 1000 * (v(outp) - v(outn))
  let sum_cm_op = 1000 * (v(tp) + v(tn)) / 2
  let sum_cm_tran = 1000 * ({$ptran}.tp_tran + {$ptran}.tn_tran) / 2
  echo "# residue $residue mV: output $&out_dm_op mV at the operating point, summing node $&sum_cm_op mV against $&sum_cm_tran mV in the transient"

* --------------------------------------------------------------------------
* Tian injections: differential, then common mode; voltage, then current
* --------------------------------------------------------------------------
  alter vprp acmag=1
  alter vprn acmag=1
  alter vprn acphase=180
  ac dec 40 100 100g
  let dv1 = (v(outp) - v(outn)) / 2
  let di1 = (i(vprp) - i(vprn)) / 2
  let ota_db = db((v(oap) - v(oan)) / (v(tn) - v(tp)))
  set plot_dm1 = $curplot
  alter vprp acmag=0
  alter vprn acmag=0
  alter iinp acmag=1
  alter iinn acmag=1
  alter iinn acphase=180
  ac dec 40 100 100g
  let dv2 = (v(outp) - v(outn)) / 2
  let di2 = (i(vprp) - i(vprn)) / 2
  set plot_dm2 = $curplot
  alter iinp acmag=0
  alter iinn acmag=0
  alter iinn acphase=0
  alter vprp acmag=1
  alter vprn acmag=1
  alter vprn acphase=0
  ac dec 40 100 100g
  let cv1 = (v(outp) + v(outn)) / 2
  let ci1 = (i(vprp) + i(vprn)) / 2
  set plot_cm1 = $curplot
  alter vprp acmag=0
  alter vprn acmag=0
  alter iinp acmag=1
  alter iinn acmag=1
  ac dec 40 100 100g
  let cv2 = (v(outp) + v(outn)) / 2
  let ci2 = (i(vprp) + i(vprn)) / 2
  alter iinp acmag=0
  alter iinn acmag=0

* --------------------------------------------------------------------------
* Loop gains and margins
* --------------------------------------------------------------------------
* Vectors of the earlier AC runs are read from their own plots.
  let tdm = -1 / (1 - 1 / (2 * ({$plot_dm1}.di1 * {$plot_dm2}.dv2 - {$plot_dm1}.dv1 * {$plot_dm2}.di2) + {$plot_dm1}.dv1 + {$plot_dm2}.di2))
  let tcm = -1 / (1 - 1 / (2 * ({$plot_cm1}.ci1 * cv2 - {$plot_cm1}.cv1 * ci2) + {$plot_cm1}.cv1 + ci2))
  let dm_db  = vdb(tdm)
  let cm_db  = vdb(tcm)
  let dm_deg = 180 / pi * cph(tdm)
  let cm_deg = 180 / pi * cph(tcm)
  let ota_db = {$plot_dm1}.ota_db

* A failed measure keeps its old value, so each one starts from -1 and a
* margin counts only where its crossing and phase were found.
  let dm_unity = -1
  let cm_unity = -1
  meas ac dm_unity when dm_db=0 fall=1
  meas ac cm_unity when cm_db=0 fall=1
  set dm_margin = -1000
  set cm_margin = -1000
  if $usable = 0
    let dm_unity = -1
    let cm_unity = -1
  end
  if dm_unity gt 0
    let dm_phase = -1000
    meas ac dm_phase find dm_deg at=$&dm_unity
    if dm_phase gt -999
      let dm_value = 180 + dm_phase
      let dm_mhz = dm_unity / 1e6
      echo "# differential loop: $&dm_value deg at $&dm_mhz MHz"
      set dm_margin = "$&dm_value"
    end
  end
  if cm_unity gt 0
    let cm_phase = -1000
    meas ac cm_phase find cm_deg at=$&cm_unity
    if cm_phase gt -999
      let cm_value = 180 + cm_phase
      let cm_mhz = cm_unity / 1e6
      echo "# common-mode loop: $&cm_value deg at $&cm_mhz MHz"
      set cm_margin = "$&cm_value"
    end
  end

* OTA figures at zero residue: the feedback factor read at 10 MHz, above the
* bench's DC paths and below the second pole; the gain-bandwidth product as
* the gain at 10 MHz times 10 MHz, the integrator that X settling sees.
  if const.index = 1
    let loop_mid = -1000
    let gain_mid = -1000
    meas ac loop_mid find dm_db at=10e6
    meas ac gain_mid find ota_db at=10e6
    if gain_mid gt -999
      let beta = 10^((loop_mid - gain_mid) / 20)
      let gbw = 10 * 10^(gain_mid / 20)
      let dc_gain = ota_db[0]
      echo "beta = $&beta"
      echo "ota_gbw_mhz = $&gbw"
      echo "dc_gain_db = $&dc_gain"
    end
    if dm_unity gt 0
      let tau = 1e9 / (2 * pi * dm_unity)
      echo "closed_loop_tau_ns = $&tau"
    end
  end
  setplot const
  if index lt 3
    let residues_mv[index] = $residue
    let dm_margins[index] = $dm_margin
    let cm_margins[index] = $cm_margin
    if $dm_margin gt -999
      let found = found + 1
    end
    if $cm_margin gt -999
      let found = found + 1
    end
  else
    if $dm_margin gt -999
      echo "dm_margin_floating_deg = $dm_margin"
    end
    if $cm_margin gt -999
      echo "cm_margin_floating_deg = $cm_margin"
    end
  end
  let index = index + 1
end

* Each loop's margin at each residue, and the worst, printed only when all
* six crossings were found
if found = 6
  let dm_worst = vecmin(dm_margins)
  let cm_worst = vecmin(cm_margins)
  let residue_low = residues_mv[0]
  let residue_high = residues_mv[2]
  let dm_low = dm_margins[0]
  let dm_zero = dm_margins[1]
  let dm_high = dm_margins[2]
  let cm_low = cm_margins[0]
  let cm_zero = cm_margins[1]
  let cm_high = cm_margins[2]
  echo "residue_low_mv = $&residue_low"
  echo "residue_high_mv = $&residue_high"
  echo "dm_margin_low_deg = $&dm_low"
  echo "dm_margin_zero_deg = $&dm_zero"
  echo "dm_margin_high_deg = $&dm_high"
  echo "cm_margin_low_deg = $&cm_low"
  echo "cm_margin_zero_deg = $&cm_zero"
  echo "cm_margin_high_deg = $&cm_high"
  echo "dm_phase_margin_deg = $&dm_worst"
  echo "cm_phase_margin_deg = $&cm_worst"
else
  echo "error: only $&found of the six loop crossings were found"
end
.endc
.end
