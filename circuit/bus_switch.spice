* ==============================================================================
* bus_switch.spice  Boosted X bus gates and their hold line
* ==============================================================================
.subckt bus_switch xp xn busp busn hold hg hg_b vdd vss

* ------------------------------------------------------------------------------
* Hold line
* ------------------------------------------------------------------------------
* The NMOS gate line hg is precharged to VDD and lifted by the plate, as a tap
* select is. It also drives the thirty reference switches of the comparators.
xinv   hg_b   hold   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2   $ 2 x 30 um and 30 x 2 um PMOS gates
xinvn  hg_b   hold   vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xpre   mid    hg_b   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2   $ precharge 90 fF of gate in 150 ps
xcut   hg     plate  mid    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2   $ opens as the plate rises
xhold  hg     hg_b   vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ bus released within 100 ps
xlift  plate  hg                 cap_cmim     w=4.2u l=4.2u         $ 26 fF, 0.15 to 0.2 VDD of lift

* plate, 0.5 ns behind the line so that it is at VDD first
xd1    hold   d1     vdd    vss  bus_switch_inv wn=0.5u wp=1u l=0.4u
xd2    d1     d2     vdd    vss  bus_switch_inv wn=0.5u wp=1u l=0.4u
xd3    d2     d3     vdd    vss  bus_switch_inv wn=0.5u wp=1u l=0.4u
xd4    d3     d4     vdd    vss  bus_switch_inv wn=0.5u wp=1u l=0.4u
xd5    d4     d5     vdd    vss  bus_switch_inv wn=1u   wp=2u
xd6    d5     plate  vdd    vss  bus_switch_inv wn=2u   wp=4u

* ------------------------------------------------------------------------------
* Bus gates
* ------------------------------------------------------------------------------
* Bulks sit on X, as the tap gates' sit on their taps, so the gate has no body
* effect. Each gate is 19 reference switches of a unit comparator, as the bus
* carries 19 units of input pairs, so bus and references take the same
* injection and kickback per volt.
xnp    busp   hg     xp     xp   sg13_lv_nmos w=15.2u l=0.13u ng=4   $ 190 Ohm worst at ss_cold, 0.15 ns with the bus
xpp    busp   hg_b   xp     xp   sg13_lv_pmos w=30.4u l=0.13u ng=8
xnn    busn   hg     xn     xn   sg13_lv_nmos w=15.2u l=0.13u ng=4
xpn    busn   hg_b   xn     xn   sg13_lv_pmos w=30.4u l=0.13u ng=8
xisop  xp     vdd    vss         isolbox      w=12u  l=10u
xison  xn     vdd    vss         isolbox      w=12u  l=10u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwhg   hg     vss    30f                                           $ line along fifteen comparators
cwhgb  hg_b   vss    30f
cwbp   busp   vss    20f                                           $ bus along fifteen comparators
cwbn   busn   vss    20f
cwlp   xp     vss    5f                                            $ n-well of xpp
cwln   xn     vss    5f
.ends bus_switch

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt bus_switch_inv in out vdd vss wn=1u wp=2u l=0.13u
xp  out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
xn  out in vss vss sg13_lv_nmos w={wn} l={l} ng=1
.ends bus_switch_inv
