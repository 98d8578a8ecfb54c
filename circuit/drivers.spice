* ==============================================================================
* drivers.spice  Phase, strobe and calibration gate drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt drivers_inv in out vdd vss wn=1u wp=2u l=0.13u
* fingers of at most 4 um
xp  out in vdd vdd sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/4e-6 - 1e-3))}
xn  out in vss vss sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/4e-6 - 1e-3))}
.ends drivers_inv

* ------------------------------------------------------------------------------
* Two-input NAND
* ------------------------------------------------------------------------------
.subckt drivers_nand2 a b out vdd vss
xpa  out a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb  out b   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna  out a   mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xnb  mid b   vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends drivers_nand2

* ------------------------------------------------------------------------------
* Driver bank
* ------------------------------------------------------------------------------
.subckt drivers ph1s_in ph1_in ph1e_in ph1h_in ph2_in strobe_in calp7_in calp8_in calp9_in caln7_in
+ caln8_in caln9_in ph1s ph1s_b ph1 ph1_b ph1e ph1e_b ph1h ph2 ph2_b strobe cgp7 cgp8 cgp9 cgn7 cgn8
+ cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd vss

* top-plate reset phase, 320 fF on ph1e_b and 160 fF of dummies on ph1e
xe1  ph1e_in  e1      vdd vss drivers_inv wn=1u   wp=2u
xe2  e1       e2      vdd vss drivers_inv wn=3u   wp=6u
xe3  e2       ph1e_b  vdd vss drivers_inv wn=8u   wp=16u   $ reset PMOS open within 70 ps
xe4  e1       ph1e    vdd vss drivers_inv wn=6u   wp=12u

* sampler phase, last of the three: the top plates open first, then the
* comparators take their copies of X while the samplers still hold X to the
* input, then the samplers open
xs1  ph1s_in  s1      vdd vss drivers_inv wn=1u   wp=2u
xs2  s1       s2      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u   $ long channels set the lead
xs3  s2       s3      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u
xs4  s3       s4      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u
xs5  s4       s5      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u
xs6  s5       s6      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u
xs7  s6       s7      vdd vss drivers_inv wn=1u   wp=2u
xs8  s7       s8      vdd vss drivers_inv wn=1u   wp=2u
xs9  s8       ph1s_b  vdd vss drivers_inv wn=2u   wp=4u
xs10 ph1s_b   ph1s    vdd vss drivers_inv wn=2u   wp=4u

* hold phase, between the two: X is stiff while the hold switches inject. The
* copies of X lag X by their switch's time constant, 0.1 to 0.18 ns, so the
* hold trails the top plates by about as much and the copies come out near the
* charge on Cs.
xh1  ph1h_in  h1      vdd vss drivers_inv wn=1u   wp=2u
xh2  h1       h2      vdd vss drivers_inv wn=1u   wp=2u
xh3  h2       h3      vdd vss drivers_inv wn=2u   wp=4u
xh4  h3       ph1h    vdd vss drivers_inv wn=4u   wp=8u    $ hold line driver, 50 fF

* calibration timing, two stages behind PH1H
xc1  ph1h     c1      vdd vss drivers_inv wn=1u   wp=2u   l=0.3u
xc2  c1       ph1c    vdd vss drivers_inv wn=1u   wp=2u

* amplifier phases, 150 fF on ph1 and 200 fF on ph1_b
xa1  ph1_in   a1      vdd vss drivers_inv wn=1u   wp=2u
xa2  a1       a2      vdd vss drivers_inv wn=3u   wp=6u
xa3  a2       ph1_b   vdd vss drivers_inv wn=6u   wp=12u
xa4  a1       ph1     vdd vss drivers_inv wn=6u   wp=12u
xb1  ph2_in   ph2_b   vdd vss drivers_inv wn=1u   wp=2u
xb2  ph2_b    ph2     vdd vss drivers_inv wn=1u   wp=2u

* strobe, 0.9 pF of comparator tails and precharge gates
xt1  strobe_in t1     vdd vss drivers_inv wn=1u   wp=2u
xt2  t1       t2      vdd vss drivers_inv wn=2u   wp=4u
xt3  t2       t3      vdd vss drivers_inv wn=6u   wp=12u
xt4  t3       strobe  vdd vss drivers_inv wn=24u  wp=48u   $ 100 ps edges into 0.9 pF

* calibration gates
* Each gate is enabled by its level from the controller and timed two stages
* behind PH1H, so it opens after the top plates, as the samplers do; its charge then lands on
* X after the charge on Cs is frozen.
xcp7b  calp7_in ph1c cgbp7  vdd vss drivers_nand2
xcp7   cgbp7    cgp7   vdd vss drivers_inv wn=1u wp=2u
xcp8b  calp8_in ph1c cgbp8  vdd vss drivers_nand2
xcp8   cgbp8    cgp8   vdd vss drivers_inv wn=1u wp=2u
xcp9b  calp9_in ph1c cgbp9  vdd vss drivers_nand2
xcp9   cgbp9    cgp9   vdd vss drivers_inv wn=1u wp=2u
xcn7b  caln7_in ph1c cgbn7  vdd vss drivers_nand2
xcn7   cgbn7    cgn7   vdd vss drivers_inv wn=1u wp=2u
xcn8b  caln8_in ph1c cgbn8  vdd vss drivers_nand2
xcn8   cgbn8    cgn8   vdd vss drivers_inv wn=1u wp=2u
xcn9b  caln9_in ph1c cgbn9  vdd vss drivers_nand2
xcn9   cgbn9    cgn9   vdd vss drivers_inv wn=1u wp=2u

* wire estimates
cw1  ph1s    vss 10f
cw2  ph1s_b  vss 10f
cw3  ph1e_b  vss 10f
.ends drivers
