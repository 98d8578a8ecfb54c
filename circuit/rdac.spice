* ==============================================================================
* rdac.spice  Precharged rppd ladder DAC with tap switches
* ==============================================================================
.subckt rdac vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 xp xn g0 g1 g2 g3 g4 g5
+ g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13
+ gb14 gb15 cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd vss

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* Sixteen 25 Ohm segments give 110 Ohm at mid-ladder with 20 Ohm references.
xr1   vrefn t1    vss  rppd w=50u l=4.54u  $ 25 Ohm, 227 um2 for 0.10% sigma
xr2   t1    t2    vss  rppd w=50u l=4.54u
xr3   t2    t3    vss  rppd w=50u l=4.54u
xr4   t3    t4    vss  rppd w=50u l=4.54u
xr5   t4    t5    vss  rppd w=50u l=4.54u
xr6   t5    t6    vss  rppd w=50u l=4.54u
xr7   t6    t7    vss  rppd w=50u l=4.54u
xr8   t7    t8    vss  rppd w=50u l=4.54u
xr9   t8    t9    vss  rppd w=50u l=4.54u
xr10  t9    t10   vss  rppd w=50u l=4.54u
xr11  t10   t11   vss  rppd w=50u l=4.54u
xr12  t11   t12   vss  rppd w=50u l=4.54u
xr13  t12   t13   vss  rppd w=50u l=4.54u
xr14  t13   t14   vss  rppd w=50u l=4.54u
xr15  t14   t15   vss  rppd w=50u l=4.54u
xr16  t15   vrefp vss  rppd w=50u l=4.54u

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------
* The PMOS sits in the tap's own n-well, so it has no body effect where it
* carries the upper taps. The NMOS shares the substrate, because an isolated
* p-well per tap would put 150 fF on every tap and cannot be checked by the
* layout flow here. Switch j joins xp to tap j and xn to tap 15-j.
* code 0
xnp0  xp g0    vrefn vss   sg13_lv_nmos w=24u l=0.13u ng=6   $ with xpp0, 156 Ohm worst at ss_cold with a 1.2 VDD gate
xpp0  xp gb0   vrefn vrefn sg13_lv_pmos w=48u l=0.13u ng=12  $ PMOS carries the upper taps
xnn0  xn g0    t15   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn0  xn gb0   t15   t15   sg13_lv_pmos w=48u l=0.13u ng=12
* code 1
xnp1  xp g1    t1    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp1  xp gb1   t1    t1    sg13_lv_pmos w=48u l=0.13u ng=12
xnn1  xn g1    t14   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn1  xn gb1   t14   t14   sg13_lv_pmos w=48u l=0.13u ng=12
* code 2
xnp2  xp g2    t2    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp2  xp gb2   t2    t2    sg13_lv_pmos w=48u l=0.13u ng=12
xnn2  xn g2    t13   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn2  xn gb2   t13   t13   sg13_lv_pmos w=48u l=0.13u ng=12
* code 3
xnp3  xp g3    t3    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp3  xp gb3   t3    t3    sg13_lv_pmos w=48u l=0.13u ng=12
xnn3  xn g3    t12   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn3  xn gb3   t12   t12   sg13_lv_pmos w=48u l=0.13u ng=12
* code 4
xnp4  xp g4    t4    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp4  xp gb4   t4    t4    sg13_lv_pmos w=48u l=0.13u ng=12
xnn4  xn g4    t11   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn4  xn gb4   t11   t11   sg13_lv_pmos w=48u l=0.13u ng=12
* code 5
xnp5  xp g5    t5    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp5  xp gb5   t5    t5    sg13_lv_pmos w=48u l=0.13u ng=12
xnn5  xn g5    t10   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn5  xn gb5   t10   t10   sg13_lv_pmos w=48u l=0.13u ng=12
* code 6
xnp6  xp g6    t6    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp6  xp gb6   t6    t6    sg13_lv_pmos w=48u l=0.13u ng=12
xnn6  xn g6    t9    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn6  xn gb6   t9    t9    sg13_lv_pmos w=48u l=0.13u ng=12
* code 7
xnp7  xp g7    t7    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp7  xp gb7   t7    t7    sg13_lv_pmos w=48u l=0.13u ng=12
xnn7  xn g7    t8    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn7  xn gb7   t8    t8    sg13_lv_pmos w=48u l=0.13u ng=12
* code 8
xnp8  xp g8    t8    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp8  xp gb8   t8    t8    sg13_lv_pmos w=48u l=0.13u ng=12
xnn8  xn g8    t7    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn8  xn gb8   t7    t7    sg13_lv_pmos w=48u l=0.13u ng=12
* code 9
xnp9  xp g9    t9    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpp9  xp gb9   t9    t9    sg13_lv_pmos w=48u l=0.13u ng=12
xnn9  xn g9    t6    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn9  xn gb9   t6    t6    sg13_lv_pmos w=48u l=0.13u ng=12
* code 10
xnp10 xp g10   t10   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp10 xp gb10  t10   t10   sg13_lv_pmos w=48u l=0.13u ng=12
xnn10 xn g10   t5    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn10 xn gb10  t5    t5    sg13_lv_pmos w=48u l=0.13u ng=12
* code 11
xnp11 xp g11   t11   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp11 xp gb11  t11   t11   sg13_lv_pmos w=48u l=0.13u ng=12
xnn11 xn g11   t4    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn11 xn gb11  t4    t4    sg13_lv_pmos w=48u l=0.13u ng=12
* code 12
xnp12 xp g12   t12   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp12 xp gb12  t12   t12   sg13_lv_pmos w=48u l=0.13u ng=12
xnn12 xn g12   t3    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn12 xn gb12  t3    t3    sg13_lv_pmos w=48u l=0.13u ng=12
* code 13
xnp13 xp g13   t13   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp13 xp gb13  t13   t13   sg13_lv_pmos w=48u l=0.13u ng=12
xnn13 xn g13   t2    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn13 xn gb13  t2    t2    sg13_lv_pmos w=48u l=0.13u ng=12
* code 14
xnp14 xp g14   t14   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp14 xp gb14  t14   t14   sg13_lv_pmos w=48u l=0.13u ng=12
xnn14 xn g14   t1    vss    sg13_lv_nmos w=24u l=0.13u ng=6
xpn14 xn gb14  t1    t1    sg13_lv_pmos w=48u l=0.13u ng=12
* code 15
xnp15 xp g15   t15   vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpp15 xp gb15  t15   t15   sg13_lv_pmos w=48u l=0.13u ng=12
xnn15 xn g15   vrefn vss   sg13_lv_nmos w=24u l=0.13u ng=6
xpn15 xn gb15  vrefn vrefn sg13_lv_pmos w=48u l=0.13u ng=12

* ------------------------------------------------------------------------------
* Calibration switches
* ------------------------------------------------------------------------------
* Unboosted, because they have the whole of PH1 to charge X and the bus.
xcnp7 xp cgp7  t7    vss    sg13_lv_nmos w=16u l=0.13u ng=4   $ 950 Ohm at ss_cold, 10 time constants in PH1
xcpp7 xp cgbp7 t7    t7    sg13_lv_pmos w=32u l=0.13u ng=8
xcnp8 xp cgp8  t8    vss    sg13_lv_nmos w=16u l=0.13u ng=4
xcpp8 xp cgbp8 t8    t8    sg13_lv_pmos w=32u l=0.13u ng=8
xcnp9 xp cgp9  t9    vss    sg13_lv_nmos w=16u l=0.13u ng=4
xcpp9 xp cgbp9 t9    t9    sg13_lv_pmos w=32u l=0.13u ng=8
xcnn7 xn cgn7  t7    vss    sg13_lv_nmos w=16u l=0.13u ng=4
xcpn7 xn cgbn7 t7    t7    sg13_lv_pmos w=32u l=0.13u ng=8
xcnn8 xn cgn8  t8    vss    sg13_lv_nmos w=16u l=0.13u ng=4
xcpn8 xn cgbn8 t8    t8    sg13_lv_pmos w=32u l=0.13u ng=8
xcnn9 xn cgn9  t9    vss    sg13_lv_nmos w=16u l=0.13u ng=4
xcpn9 xn cgbn9 t9    t9    sg13_lv_pmos w=32u l=0.13u ng=8

.ends rdac
