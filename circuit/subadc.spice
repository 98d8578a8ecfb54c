* ==============================================================================
* subadc.spice  Fifteen comparators on held copies of X and the taps
* ==============================================================================

.subckt subadc xp xn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hold strobe p1 p2
+ p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vdd
+ vss

* boosted hold line
xhold  hold hg hg_b vdd vss hold_line

* Comparator k fires when X_p - X_n exceeds tap k - tap 16-k
xcmp1  xp xn t1  t15 hg hg_b strobe p1  n1  vdd vss comparator m=2
xcmp2  xp xn t2  t14 hg hg_b strobe p2  n2  vdd vss comparator m=2
xcmp3  xp xn t3  t13 hg hg_b strobe p3  n3  vdd vss comparator m=1
xcmp4  xp xn t4  t12 hg hg_b strobe p4  n4  vdd vss comparator m=1
xcmp5  xp xn t5  t11 hg hg_b strobe p5  n5  vdd vss comparator m=1
xcmp6  xp xn t6  t10 hg hg_b strobe p6  n6  vdd vss comparator m=1
xcmp7  xp xn t7  t9  hg hg_b strobe p7  n7  vdd vss comparator m=1
xcmp8  xp xn t8  t8  hg hg_b strobe p8  n8  vdd vss comparator m=1
xcmp9  xp xn t9  t7  hg hg_b strobe p9  n9  vdd vss comparator m=1
xcmp10 xp xn t10 t6  hg hg_b strobe p10 n10 vdd vss comparator m=1
xcmp11 xp xn t11 t5  hg hg_b strobe p11 n11 vdd vss comparator m=1
xcmp12 xp xn t12 t4  hg hg_b strobe p12 n12 vdd vss comparator m=1
xcmp13 xp xn t13 t3  hg hg_b strobe p13 n13 vdd vss comparator m=1
xcmp14 xp xn t14 t2  hg hg_b strobe p14 n14 vdd vss comparator m=2
xcmp15 xp xn t15 t1  hg hg_b strobe p15 n15 vdd vss comparator m=2

* Wire estimates
cw_xp     xp     vss  20f                          $ X along fifteen comparators
cw_xn     xn     vss  20f
cw_strobe strobe vss  25f                          $ strobe spine
cw_t1     t1     vss  3f
cw_t2     t2     vss  3f
cw_t3     t3     vss  3f
cw_t4     t4     vss  3f
cw_t5     t5     vss  3f
cw_t6     t6     vss  3f
cw_t7     t7     vss  3f
cw_t8     t8     vss  3f
cw_t9     t9     vss  3f
cw_t10    t10    vss  3f
cw_t11    t11    vss  3f
cw_t12    t12    vss  3f
cw_t13    t13    vss  3f
cw_t14    t14    vss  3f
cw_t15    t15    vss  3f
cw_p1     p1     vss  10f                          $ rail to the controller
cw_p2     p2     vss  10f
cw_p3     p3     vss  10f
cw_p4     p4     vss  10f
cw_p5     p5     vss  10f
cw_p6     p6     vss  10f
cw_p7     p7     vss  10f
cw_p8     p8     vss  10f
cw_p9     p9     vss  10f
cw_p10    p10    vss  10f
cw_p11    p11    vss  10f
cw_p12    p12    vss  10f
cw_p13    p13    vss  10f
cw_p14    p14    vss  10f
cw_p15    p15    vss  10f
cw_n1     n1     vss  10f
cw_n2     n2     vss  10f
cw_n3     n3     vss  10f
cw_n4     n4     vss  10f
cw_n5     n5     vss  10f
cw_n6     n6     vss  10f
cw_n7     n7     vss  10f
cw_n8     n8     vss  10f
cw_n9     n9     vss  10f
cw_n10    n10    vss  10f
cw_n11    n11    vss  10f
cw_n12    n12    vss  10f
cw_n13    n13    vss  10f
cw_n14    n14    vss  10f
cw_n15    n15    vss  10f

.ends subadc
