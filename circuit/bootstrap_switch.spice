* ==============================================================================
* bootstrap_switch.spice  Constant-Vgs NMOS input sampler
* ==============================================================================
.subckt bootstrap_switch vin vout ph1 ph1_b vdd vss

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
* The switch and the bottom-plate charger sit in one isolbox whose p-well is vin,
* so the gate can reach vin + VDD without any terminal pair seeing more than VDD.
xsw    vout  gate  vin   vin   sg13_lv_nmos w=10u  l=0.13u ng=4   $ 98 Ohm at ss_cold
xwell  vin   vdd   vss         isolbox      w=16u  l=10u          $ holds xsw and xin

* ------------------------------------------------------------------------------
* Boot capacitor
* ------------------------------------------------------------------------------
xboot  top   bottom            cap_cmim     w=14u  l=14u          $ 300 fF, ten times the gate load

* ------------------------------------------------------------------------------
* Hold phase: charge the capacitor to VDD
* ------------------------------------------------------------------------------
xchg   vdd   gate  top   top   sg13_lv_pmos w=2u   l=0.13u ng=1   $ well on top, off once gate is high
xdis   bottom ph1_b vss  vss   sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Track phase: put the capacitor across gate and source
* ------------------------------------------------------------------------------
xin    bottom gate vin   vin   sg13_lv_nmos w=2u   l=0.13u ng=1   $ bottom plate follows vin
xpre   bottom ph1  vin   vss   sg13_lv_nmos w=2u   l=0.13u ng=1   $ holds the bottom plate up until xin is on
xtop   gate  pgate top   top   sg13_lv_pmos w=4u   l=0.13u ng=2   $ charges 30 fF of gate in 50 ps
xpon   pgate ph1   bottom vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ pulls pgate to the bottom plate
xpoff  pgate ph1   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Turn-off
* ------------------------------------------------------------------------------
* The protect device takes the gate's full swing, so it has its own isolbox with
* the p-well on its source to keep drain-to-bulk under 1.6 V.
xprot  gate  vdd   mid   mid   sg13_lv_nmos w=2u   l=0.13u ng=1   $ drain reaches vin + VDD
xpwell mid   vdd   vss         isolbox      w=5u   l=5u
xoff   mid   ph1_b vss   vss   sg13_lv_nmos w=2u   l=0.13u ng=1   $ gate off in 100 ps
.ends bootstrap_switch
