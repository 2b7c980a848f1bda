* hold: flip-around hold of a word capacitor in series with a null capacitor turned against it
.subckt hold vint vcm vcm_h vref vout ib
+ wt0 wt0_b wb0 wb0_b wt1 wt1_b wb1 wb1_b nt0 nt0_b nb0 nb0_b nt1 nt1_b nb1 nb1_b
+ fw0 fw0_b fw1 fw1_b fn0 fn0_b fn1 fn1_b pr vdd vss
xamp vcm_h g vout ib vdd vss amp2 source_fingers=28 miller_side=52u zero_length=7.5u

* held: vout - word - m - null - g, so vout = vcm_h + (vint_w - vcm) - (vint_n - vcm)
* m sits at 2 vcm - vint_n and g at vcm; every switch on these two islands is nmos, except where m
* or a null's top plate must pass a level far from vcm, because a pmos well leaks into the island at 110 C

* word capacitor 0: bottom plate on the vint side, which is always driven
xcw0 w0 u0 cap_cmim w=36.5u l=36.5u      ; 2 pF: kT/C 45 uV, droop 0.026 lsb per pA in 100 us
xwt0 u0 vint wt0 wt0_b vdd vss tg
xwb0 w0 wb0 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfwt0 u0 vout fw0 fw0_b vdd vss tg wn=2u wp=4u
xfwb0 w0 m fw0 fw0_b vdd vss tg wn=2u wp=0.35u   ; pmos for a null far from vcm, narrow for its well leakage

* word capacitor 1
xcw1 w1 u1 cap_cmim w=36.5u l=36.5u
xwt1 u1 vint wt1 wt1_b vdd vss tg
xwb1 w1 wb1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfwt1 u1 vout fw1 fw1_b vdd vss tg wn=2u wp=4u
xfwb1 w1 m fw1 fw1_b vdd vss tg wn=2u wp=0.35u

* null capacitor 0: top plate on g, where its parasitic counts twice
xcn0 p0 q0 cap_cmim w=36.5u l=36.5u
xnt0 p0 vint nt0 nt0_b vdd vss tg wn=2u wp=0.35u   ; pmos for a null above 1.8 V at ss 3.0 V, narrow for its well leakage into g
xnb0 q0 nb0 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfnt0 p0 fn0 g vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xfnb0 q0 m fn0 fn0_b vdd vss tg wn=2u wp=0.35u

* null capacitor 1
xcn1 p1 q1 cap_cmim w=36.5u l=36.5u
xnt1 p1 vint nt1 nt1_b vdd vss tg wn=2u wp=0.35u
xnb1 q1 nb1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xfnt1 p1 fn1 g vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xfnb1 q1 m fn1 fn1_b vdd vss tg wn=2u wp=0.35u

* preset: inverting gain 2 from vref around vcm_h, vout = 3 vcm_h - 2 vref = vref / 4, with word 0 in the
* feedback and null 0 shorted, so that m waits on g; it holds vout at vlo without moving g or m and needs
* no stored charge while vddl is not valid
xrin vref rin vss rppd w=2u l=385u       ; 50 kohm, 10 uA from vref only in the preset
xrf1 vout rf vss rppd w=2u l=385u        ; two units of the same for the ratio
xrf2 rf rfg vss rppd w=2u l=385u
xprin rin pr g vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u   ; half the resistance of xprf keeps the 2:1
xprf rfg pr g vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xprm m pr g vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* wire load estimate: mim bottom plate 7 aF/um2 to substrate, top plates and routing 3 fF a node
cw_u0 u0 vss 10f
cw_u1 u1 vss 10f
cw_w0 w0 vss 3f
cw_w1 w1 vss 3f
cw_p0 p0 vss 3f
cw_p1 p1 vss 3f
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_m m vss 10f
cw_g g vss 10f
.ends hold
