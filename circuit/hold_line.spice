* ==============================================================================
* hold_line.spice  Boosted gate lines of the comparators' hold switches
* ==============================================================================
.subckt hold_line hold hg hg_b vdd vss

* ------------------------------------------------------------------------------
* Line driver
* ------------------------------------------------------------------------------
* The NMOS gate line hg is precharged to VDD and lifted by the plate, as a tap
* select is. It drives the sixty hold switches of the comparators, 152 um of
* NMOS gate, and hg_b their 304 um of PMOS gate.
xinv   hg_b   hold   vdd    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6   $ 304 um of PMOS gate in 150 ps
xinvn  hg_b   hold   vss    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xpre   mid    hg_b   vdd    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6   $ precharge 250 fF of line in 200 ps
xcut   hg     plate  mid    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6   $ opens as the plate rises
xhold  hg     hg_b   vss    vss  sg13_lv_nmos w=12u  l=0.13u ng=3   $ switches open within 100 ps
xlift  plate  hg                 cap_cmim     w=6.3u l=6.3u         $ 60 fF, 0.15 to 0.25 VDD of lift, 1.51 V at ff_hot

* plate, 0.5 ns behind the line so that it is at VDD first
xd1    hold   d1     vdd    vss  hold_line_inv wn=0.5u wp=1u l=0.4u
xd2    d1     d2     vdd    vss  hold_line_inv wn=0.5u wp=1u l=0.4u
xd3    d2     d3     vdd    vss  hold_line_inv wn=0.5u wp=1u l=0.4u
xd4    d3     d4     vdd    vss  hold_line_inv wn=0.5u wp=1u l=0.4u
xd5    d4     d5     vdd    vss  hold_line_inv wn=2u   wp=4u
xd6    d5     plate  vdd    vss  hold_line_inv wn=6u   wp=12u  $ 60 fF of lift capacitor

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwhg   hg     vss    40f                                           $ line along fifteen comparators
cwhgb  hg_b   vss    40f
.ends hold_line

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt hold_line_inv in out vdd vss wn=1u wp=2u l=0.13u
xp  out in vdd vdd sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/4e-6 - 1e-3))}
xn  out in vss vss sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/4e-6 - 1e-3))}
.ends hold_line_inv
