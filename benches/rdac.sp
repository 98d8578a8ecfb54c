Basrel rdac source resistance and tap levels at X
* ==============================================================================
* rdac.sp  Source resistance and DC level at X for every code
* ==============================================================================
.param lift  = {vdd < 1.14 ? 1.20 : vdd > 1.26 ? 1.15 : 1.17}
.param itest = 10u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vrefp  vrefps 0  {vrefp}
vrefn  vrefns 0  {vrefn}
vcode  code   0  0

* ------------------------------------------------------------------------------
* Tap selects
* ------------------------------------------------------------------------------
* The swept code closes one switch a side: its NMOS gate at the boosted level,
* its PMOS gate at 0. Every other switch and the calibration gates are off.
bg0    g0     0  v = abs(v(code) - 0)  < 0.5 ? {lift * vdd} : 0
bg1    g1     0  v = abs(v(code) - 1)  < 0.5 ? {lift * vdd} : 0
bg2    g2     0  v = abs(v(code) - 2)  < 0.5 ? {lift * vdd} : 0
bg3    g3     0  v = abs(v(code) - 3)  < 0.5 ? {lift * vdd} : 0
bg4    g4     0  v = abs(v(code) - 4)  < 0.5 ? {lift * vdd} : 0
bg5    g5     0  v = abs(v(code) - 5)  < 0.5 ? {lift * vdd} : 0
bg6    g6     0  v = abs(v(code) - 6)  < 0.5 ? {lift * vdd} : 0
bg7    g7     0  v = abs(v(code) - 7)  < 0.5 ? {lift * vdd} : 0
bg8    g8     0  v = abs(v(code) - 8)  < 0.5 ? {lift * vdd} : 0
bg9    g9     0  v = abs(v(code) - 9)  < 0.5 ? {lift * vdd} : 0
bg10   g10    0  v = abs(v(code) - 10) < 0.5 ? {lift * vdd} : 0
bg11   g11    0  v = abs(v(code) - 11) < 0.5 ? {lift * vdd} : 0
bg12   g12    0  v = abs(v(code) - 12) < 0.5 ? {lift * vdd} : 0
bg13   g13    0  v = abs(v(code) - 13) < 0.5 ? {lift * vdd} : 0
bg14   g14    0  v = abs(v(code) - 14) < 0.5 ? {lift * vdd} : 0
bg15   g15    0  v = abs(v(code) - 15) < 0.5 ? {lift * vdd} : 0
bgb0   gb0    0  v = abs(v(code) - 0)  < 0.5 ? 0 : {vdd}
bgb1   gb1    0  v = abs(v(code) - 1)  < 0.5 ? 0 : {vdd}
bgb2   gb2    0  v = abs(v(code) - 2)  < 0.5 ? 0 : {vdd}
bgb3   gb3    0  v = abs(v(code) - 3)  < 0.5 ? 0 : {vdd}
bgb4   gb4    0  v = abs(v(code) - 4)  < 0.5 ? 0 : {vdd}
bgb5   gb5    0  v = abs(v(code) - 5)  < 0.5 ? 0 : {vdd}
bgb6   gb6    0  v = abs(v(code) - 6)  < 0.5 ? 0 : {vdd}
bgb7   gb7    0  v = abs(v(code) - 7)  < 0.5 ? 0 : {vdd}
bgb8   gb8    0  v = abs(v(code) - 8)  < 0.5 ? 0 : {vdd}
bgb9   gb9    0  v = abs(v(code) - 9)  < 0.5 ? 0 : {vdd}
bgb10  gb10   0  v = abs(v(code) - 10) < 0.5 ? 0 : {vdd}
bgb11  gb11   0  v = abs(v(code) - 11) < 0.5 ? 0 : {vdd}
bgb12  gb12   0  v = abs(v(code) - 12) < 0.5 ? 0 : {vdd}
bgb13  gb13   0  v = abs(v(code) - 13) < 0.5 ? 0 : {vdd}
bgb14  gb14   0  v = abs(v(code) - 14) < 0.5 ? 0 : {vdd}
bgb15  gb15   0  v = abs(v(code) - 15) < 0.5 ? 0 : {vdd}

* ------------------------------------------------------------------------------
* Ladders
* ------------------------------------------------------------------------------
* Three copies share the selects: one gives the levels, one has itest drawn
* from xp and one from xn, each through its own 20 Ohm references.
.subckt fed x_p x_n vp vn vrefps vrefns
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss
rrefp  vrefps vp  20
rrefn  vrefns vn  20
xdac   vp vn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 x_p x_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss rdac
.ends fed

xlevel xpa xna vpa vna vrefps vrefns
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss fed
xloadp xpb xnb vpb vnb vrefps vrefns
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss fed
xloadn xpc xnc vpc vnc vrefps vrefns
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 vdd vss fed
iloadp xpb 0 {itest}
iloadn xnc 0 {itest}

* ------------------------------------------------------------------------------
* Figures along the code sweep
* ------------------------------------------------------------------------------
* Source resistance in Ohm, and the distance of X from its ideal tap in mV,
* the ideal taps being interpolated between the two measured ladder ends.
brp    rp     0  v = (v(xpa) - v(xpb)) / {itest}
brn    rn     0  v = (v(xna) - v(xnc)) / {itest}
bep    ep     0  v = 1000 * abs(v(xpa) - v(vna) - v(code) * (v(vpa) - v(vna)) / 16)
ben    en     0  v = 1000 * abs(v(xna) - v(vna) - (15 - v(code)) * (v(vpa) - v(vna)) / 16)

.dc vcode 0 15 1

.meas dc rp_worst max v(rp)
.meas dc rn_worst max v(rn)
.meas dc ep_worst max v(ep)
.meas dc en_worst max v(en)
.meas dc source_resistance param = 'max(rp_worst, rn_worst)'
.meas dc level_error_mv    param = 'max(ep_worst, en_worst)'
.end
