* hold: flip-around sample and hold with two capacitors used in turn
* ports: vint vcm (sampling reference) vcm_g (buffer reference) vlo vout ib,
*        switch enables with complements, vdd vss
* one capacitor drives vout while the other samples vint; pre makes the buffer follow vlo
.subckt hold vint vcm vcm_g vlo vout ib sat sat_b sab sab_b sbt sbt_b sbb sbb_b
+ fa fa_b fb fb_b pre pre_b vdd vss
xamp hin g vout ib vdd vss amp2 source_fingers=28 miller_side=52u zero_length=7.5u

* buffer input: vcm_g in use, vlo while preset
xinv hin vcm_g pre_b pre vdd vss tg
xinl hin vlo pre pre_b vdd vss tg
xpre g pre vout vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* capacitor a; bottom plate on the virtual-ground side, which stays near vcm
* switches there are nmos alone: 1.8 V of gate drive is enough, and a pmos well would leak into g at 110 C
xcha ua wa cap_cmim w=36.5u l=36.5u      ; 2 pF: kT/C 45 uV, droop 0.026 lsb per pA in 100 us
xsat ua vint sat sat_b vdd vss tg
xsab wa sab vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfat ua vout fa fa_b vdd vss tg wn=2u wp=4u
xfab wa fa g vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* capacitor b
xchb ub wb cap_cmim w=36.5u l=36.5u
xsbt ub vint sbt sbt_b vdd vss tg
xsbb wb sbb vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfbt ub vout fb fb_b vdd vss tg wn=2u wp=4u
xfbb wb fb g vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* wire load estimate
cw_ua ua vss 3f
cw_ub ub vss 3f
cw_wa wa vss 10f
cw_wb wb vss 10f
cw_g g vss 10f
.ends hold
