* ==============================================================================
* selects.spice  Boosted tap select drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt selects_inv in out vdd vss wn=1u wp=2u l=0.13u
* fingers of at most 4 um
xp  out in vdd vdd sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/4e-6 - 1e-3))}
xn  out in vss vss sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/4e-6 - 1e-3))}
.ends selects_inv

* ------------------------------------------------------------------------------
* Boosted select
* ------------------------------------------------------------------------------
* The gate line is precharged to VDD while the shared plate line is low, and is
* lifted by 0.11 to 0.2 VDD when the plate rises. Lines that are not selected are held
* at ground by their pull-down, so the plate's kick on them is absorbed there.
* While boosted, the precharge PMOS drain sits up to 0.25 V above its n-well,
* which leaks under 1 pA.
.subckt selects_line sel plate gate gate_b vdd vss
xinv   gate_b sel    vdd    vdd  sg13_lv_pmos w=8u  l=0.13u ng=2   $ 2 x 48 um PMOS gates
xinvn  gate_b sel    vss    vss  sg13_lv_nmos w=6u  l=0.13u ng=2   $ PMOS gates on within 100 ps
xpre   mid    gate_b vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=3   $ precharge 100 fF in 150 ps
xcut   gate   plate  mid    vdd  sg13_lv_pmos w=12u l=0.13u ng=3   $ opens as the plate rises
xhold  gate   gate_b vss    vss  sg13_lv_nmos w=2u  l=0.13u ng=1   $ holds unselected lines down
xlift  plate  gate               cap_cmim     w=4.5u l=4.5u         $ 30 fF, 0.15 to 0.2 VDD of lift
cwire  gate   vss    10f                                           $ wire estimate
.ends selects_line

* ------------------------------------------------------------------------------
* Select bank
* ------------------------------------------------------------------------------
.subckt selects boost_in sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in sel7_in sel8_in
+ sel9_in sel10_in sel11_in sel12_in sel13_in sel14_in sel15_in g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10
+ g11 g12 g13 g14 g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss

* boost plate, 0.5 ns behind the selects so the chosen line is at VDD first
xp1  boost_in p1      vdd vss selects_inv wn=0.5u wp=1u l=0.4u   $ long channels set the delay
xp2  p1       p2      vdd vss selects_inv wn=0.5u wp=1u l=0.4u
xp3  p2       p3      vdd vss selects_inv wn=0.5u wp=1u l=0.4u
xp4  p3       p4      vdd vss selects_inv wn=0.5u wp=1u l=0.4u
xp5  p4       p5      vdd vss selects_inv wn=1u   wp=2u
xp6  p5       plate   vdd vss selects_inv wn=3u   wp=6u          $ 16 lift capacitors

* tap selects
xsel0  sel0_in  plate g0  gb0  vdd vss selects_line
xsel1  sel1_in  plate g1  gb1  vdd vss selects_line
xsel2  sel2_in  plate g2  gb2  vdd vss selects_line
xsel3  sel3_in  plate g3  gb3  vdd vss selects_line
xsel4  sel4_in  plate g4  gb4  vdd vss selects_line
xsel5  sel5_in  plate g5  gb5  vdd vss selects_line
xsel6  sel6_in  plate g6  gb6  vdd vss selects_line
xsel7  sel7_in  plate g7  gb7  vdd vss selects_line
xsel8  sel8_in  plate g8  gb8  vdd vss selects_line
xsel9  sel9_in  plate g9  gb9  vdd vss selects_line
xsel10 sel10_in plate g10 gb10 vdd vss selects_line
xsel11 sel11_in plate g11 gb11 vdd vss selects_line
xsel12 sel12_in plate g12 gb12 vdd vss selects_line
xsel13 sel13_in plate g13 gb13 vdd vss selects_line
xsel14 sel14_in plate g14 gb14 vdd vss selects_line
xsel15 sel15_in plate g15 gb15 vdd vss selects_line

* wire estimates
cw1  plate   vss 30f
.ends selects
