* ==============================================================================
* comparator.spice  StrongArm comparator with kickback neutralization
* ==============================================================================

.subckt comparator xp xn refp refn hold hold_b strobe outp outn vdd vss m=1

* Parameter m scales the input side: 1 for the mid-ladder comparators, 2 for
* those whose references sit within two segments of a ladder end.

* Held inputs
* Each comparator samples X and its two taps onto its own input gates while the
* hold line is high, and decides on these copies after the line falls. The
* four switches are equal, so every held node takes the same injection and,
* with equal gate loads, the same kickback per volt; no other comparator's
* decision reaches them. Bulks sit on the supplies: a bulk on X would couple
* the held copy to X, which moves as the amplifier starts.
xhnp     xp         hold       inp        vss  sg13_lv_nmos w={2u*m} l=0.13u ng={m}    $ 2.8 kOhm at ss_cold, 0.18 ns with its gate
xhpp     xp         hold_b     inp        vdd  sg13_lv_pmos w={4u*m} l=0.13u ng={m}
xhnn     xn         hold       inn        vss  sg13_lv_nmos w={2u*m} l=0.13u ng={m}    $ matched to xhnp
xhpn     xn         hold_b     inn        vdd  sg13_lv_pmos w={4u*m} l=0.13u ng={m}
xsnp     refp       hold       refp_local vss  sg13_lv_nmos w={2u*m} l=0.13u ng={m}    $ matched to xhnp
xspp     refp       hold_b     refp_local vdd  sg13_lv_pmos w={4u*m} l=0.13u ng={m}
xsnn     refn       hold       refn_local vss  sg13_lv_nmos w={2u*m} l=0.13u ng={m}    $ matched to xhnp
xspn     refn       hold_b     refn_local vdd  sg13_lv_pmos w={4u*m} l=0.13u ng={m}

* Tail
xtail    tail       strobe     vss  vss  sg13_lv_nmos w={4u*m} l=0.13u  ng={2*m} $ 20 mV at 0.4 mA a unit, edge slow enough for dp

* Input and reference pairs
xinp     dp         inp        tail vss  sg13_lv_nmos w={5u*m} l=1u     ng={2*m}  $ 5 um2 for 1.75 mV sigma
xrefn    dp         refn_local tail vss  sg13_lv_nmos w={5u*m} l=1u     ng={2*m}  $ equal to xinp, unit gain to the taps
xinn     dn         inn        tail vss  sg13_lv_nmos w={5u*m} l=1u     ng={2*m}  $ 5 um2 for 1.75 mV sigma
xrefp    dn         refp_local tail vss  sg13_lv_nmos w={5u*m} l=1u     ng={2*m}  $ equal to xinn

* Cross-coupled neutralization
xneu_inp dn         inp        dn   vss  sg13_lv_nmos w={1u*m} l=0.13u  ng={m}  $ overlap coupling, little channel
xneu_inn dp         inn        dp   vss  sg13_lv_nmos w={1u*m} l=0.13u  ng={m}  $ mirror of xneu_inp
xneu_rfp dp         refp_local dp   vss  sg13_lv_nmos w={1u*m} l=0.13u  ng={m}  $ mirror of xneu_inp
xneu_rfn dn         refn_local dn   vss  sg13_lv_nmos w={1u*m} l=0.13u  ng={m}  $ mirror of xneu_inp

* Channel charge compensation
* These devices shed their channel when STROBE rises, while the pairs build
* theirs, so half of the pairs' signal-dependent gate charge stays off the
* held nodes.
xcmp_inp strobe     inp        strobe vss sg13_lv_nmos w={2.5u*m} l=1u   ng={m}  $ half of the xinp channel
xcmp_inn strobe     inn        strobe vss sg13_lv_nmos w={2.5u*m} l=1u   ng={m}  $ half of the xinn channel
xcmp_rfp strobe     refp_local strobe vss sg13_lv_nmos w={2.5u*m} l=1u   ng={m}  $ same as X side, keeps symmetry
xcmp_rfn strobe     refn_local strobe vss sg13_lv_nmos w={2.5u*m} l=1u   ng={m}  $ same as X side, keeps symmetry

* Integration nodes
* The pairs push channel charge into dp and dn as the tail falls. Without these
* capacitors dp reaches 1.69 V at ff_hot, above the 1.6 V terminal limit.
xcdp     dp         vss             cap_cmim w={4.4u*sqrt(m)} l={4.4u*sqrt(m)} $ 30 fF a unit, dp peak 1.5 V at 1.32 V
xcdn     dn         vss             cap_cmim w={4.4u*sqrt(m)} l={4.4u*sqrt(m)} $ matched to xcdp

* Latch
xlatn_p  latp       latn       dp   vss  sg13_lv_nmos w=6u    l=0.4u   ng=3   $ 2.4 um2, about 1.6 mV at the input
xlatn_n  latn       latp       dn   vss  sg13_lv_nmos w=6u    l=0.4u   ng=3   $ matched to xlatn_p
xlatp_p  latp       latn       vdd  vdd  sg13_lv_pmos w=6u    l=0.26u  ng=3   $ 1.6 um2, keeps the hang level near 0.6 V
xlatp_n  latn       latp       vdd  vdd  sg13_lv_pmos w=6u    l=0.26u  ng=3   $ matched to xlatp_p

* Precharge
xpre_lp  latp       strobe     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  ng=1   $ 1.2 V in well under 1 ns
xpre_ln  latn       strobe     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  ng=1   $ matched to xpre_lp
xpre_dp  dp         strobe     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u  ng=1   $ clears dp memory each cycle
xpre_dn  dn         strobe     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u  ng=1   $ matched to xpre_dp

* Output inverters
* The trip point sits below the latch's metastable level, so at most one
* output rises even while the latch hangs.
xoutp_p  outp       latp       vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u  ng=1   $ 15 fF load, trip point below 0.5 V
xoutp_n  outp       latp       vss  vss  sg13_lv_nmos w=2u    l=0.13u  ng=1   $ holds outp low in precharge
xoutn_p  outn       latn       vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u  ng=1   $ matched to xoutp_p
xoutn_n  outn       latn       vss  vss  sg13_lv_nmos w=2u    l=0.13u  ng=1   $ matched to xoutp_n

* Wire estimates
cw_inp   inp        vss  2f
cw_inn   inn        vss  2f
cw_rfp   refp_local vss  2f
cw_rfn   refn_local vss  2f
cw_dp    dp         vss  1f
cw_dn    dn         vss  1f
cw_latp  latp       vss  1f
cw_latn  latn       vss  1f
cw_tail  tail       vss  1f

.ends comparator
