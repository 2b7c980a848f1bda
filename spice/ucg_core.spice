* ucg_core: unit-charge generator, OTA1 and OTA2 holding the two ends of Cx, C1..C4 and their switches
* scale1..4 change C1..C4 from their drawn 8 pF, for the capacitance-independence bench
.subckt ucg_core a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2
+ ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b f1 f1_b f2 f2_b f3 f3_b f4 f4_b
+ t t_b ch ch_b su su_b sd sd_b sr sr_b vdd vss
+ scale1=1 scale2=1 scale3=1 scale4=1

* amplifiers
xota1 p1 a o1 ib1 vdd vss ota_fc
xota2 p2 b o2 ib2 vdd vss ota_fc

* input steps: su moves a up and b down by vs/2, sd the reverse
xsu1 p1 vs_hi su su_b vdd vss tg
xsr1 p1 vcm_g sr sr_b vdd vss tg
xsd1 p1 vs_lo sd sd_b vdd vss tg
xsu2 p2 vs_lo su su_b vdd vss tg
xsr2 p2 vcm_g sr sr_b vdd vss tg
xsd2 p2 vs_hi sd sd_b vdd vss tg

* cx as two anti-parallel halves so that a and b carry equal plate parasitics
xcx1 a b cap_cmim w=25.8u l=25.8u   ; 1 pF, (cx + cp/2) vs sets the unit
xcx2 b a cap_cmim w=25.8u l=25.8u

* storage capacitors, top plate (plus) on the far side, which moves
xc1 far1 near1 cap_cmim w={73u*sqrt(scale1)} l={73u*sqrt(scale1)}   ; 8 pF: chain swing 2q/c <= 0.5 V at 128 units
xc2 far2 near2 cap_cmim w={73u*sqrt(scale2)} l={73u*sqrt(scale2)}
xc3 far3 near3 cap_cmim w={73u*sqrt(scale3)} l={73u*sqrt(scale3)}
xc4 far4 near4 cap_cmim w={73u*sqrt(scale4)} l={73u*sqrt(scale4)}
xcd1 vss vss cap_cmim w=73u l=73u   ; row-end dummies, both plates on vss: etch and density alike for C1..C4
xcd2 vss vss cap_cmim w=73u l=73u

* chain-middle compensation: the middle of each chain (far1-near2, far3-near4) carries about 0.13 pF of
* bottom plate and junctions, whose charge the o-side capacitor of the chain must also carry, so each
* transfer took 4.05 q instead of 4 q; a capacitor switched across the o-side capacitor in C only takes
* that charge back. It is emptied onto the OTA output while C1..C4 are on s (t) and otherwise touches no
* storage capacitor, so it never drags a floating one after an output that swings in a break-before-make
* gap; between t and ch its free plate floats
xcc1 ccm1 o1 cap_cmim w=11.5u l=11.5u        ; 0.2 pF
xcc2 ccm2 o2 cap_cmim w=11.5u l=11.5u
xccs1 ccm1 far1 ch ch_b vdd vss tg wn=1u wp=2.5u   ; smallest: on the chain's middle
xccs2 ccm2 far3 ch ch_b vdd vss tg wn=1u wp=2.5u
xccr1 ccm1 o1 t t_b vdd vss tg wn=1u wp=2.5u       ; emptied while c1..c4 are on s, never with ch
xccr2 ccm2 o2 t t_b vdd vss tg wn=1u wp=2.5u

* loop-hold: the OTA follows its own input
xha a o1 ha ha_b vdd vss tg wn=8u wp=20u   ; carries the Cy dump in Z and the transfer charge
xhb b o2 hb hb_b vdd vss tg wn=8u wp=20u

* a side: near plate to a, far plate to o1 (receiver, chain end) or to s (transfer)
xn1 near1 a n1 n1_b vdd vss tg wn=8u wp=20u   ; transfer and chain path, on a: equal on b
xn2 near2 a n2 n2_b vdd vss tg wn=8u wp=20u
xf1 far1 o1 f1 f1_b vdd vss tg wn=4u wp=10u     ; far plate: its junctions ride on every a-side unit
xf2 far2 o1 f2 f2_b vdd vss tg wn=4u wp=10u
xt1 far1 s t t_b vdd vss tg wn=8u wp=20u
xt2 far2 s t t_b vdd vss tg wn=8u wp=20u
xch1 far1 near2 ch ch_b vdd vss tg wn=4u wp=10u

* b side: near plate to b or to s (transfer), far plate to o2
xn3 near3 b n3 n3_b vdd vss tg wn=8u wp=20u
xn4 near4 b n4 n4_b vdd vss tg wn=8u wp=20u
xf3 far3 o2 f3 f3_b vdd vss tg wn=4u wp=10u    ; b-side far plates never reach s
xf4 far4 o2 f4 f4_b vdd vss tg wn=4u wp=10u
xt3 near3 s t t_b vdd vss tg wn=8u wp=20u
xt4 near4 s t t_b vdd vss tg wn=8u wp=20u
xch2 far3 near4 ch ch_b vdd vss tg wn=4u wp=10u

* dummies on the nodes that stay near vcm: s, and near1 and near3, whose charge joins a or b in C.
* The moving plates get none, since a dummy's gate capacitance there is radix error, and a and b get
* none, since it would add to every unit. The one of t3 rides on b while C3 takes a unit (C3 about
* 1.3 % above the others at tt), but without it the constant a circulation is 2 to 9 times larger
* at tt and ff_cold
xt_s s t t_b vdd vss tg_dummy wn=32u wp=80u   ; the four transfer gates
xt3_near3 near3 t t_b vdd vss tg_dummy wn=8u wp=20u
xn1_near1 near1 n1 n1_b vdd vss tg_dummy wn=8u wp=20u
xn3_near3 near3 n3 n3_b vdd vss tg_dummy wn=8u wp=20u

* wire load estimate: mim bottom plate 7 aF/um2 to substrate, top plates and routing 3 fF a node
cw_n1 near1 vss {37f*scale1}
cw_n2 near2 vss {37f*scale2}
cw_n3 near3 vss {37f*scale3}
cw_n4 near4 vss {37f*scale4}
cw_f1 far1 vss 3f
cw_f2 far2 vss 3f
cw_f3 far3 vss 3f
cw_f4 far4 vss 3f
cw_a a vss 10f
cw_b b vss 10f
cw_o1 o1 vss 5f
cw_o2 o2 vss 5f
.ends ucg_core
