* driver: one switch control, shifted to vdd, break-before-make against the blanking window
* ports: ctl (vddl logic) en (vdd: window open) k j sw swb vddl vdd vss
* sw = not(close_b.j + k): a normal channel takes force on k and vdd on j, pre takes vss on k and valid on j
* a closed switch stays closed while ctl holds, a new one closes only in the window,
* and every switch opens as soon as ctl falls
.subckt driver ctl en k j sw swb vddl vdd vss
xshift ctl ctl_h ctl_hb vddl vdd vss lvlshift

* close_b = not(ctl_h and (en or sw))
xo1n close_b ctl_h x1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xo2n x1 en vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xo3n x1 sw vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xo1p close_b ctl_h vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xo2p close_b en x2 vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xo3p x2 sw vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* output gate
xg1n sw close_b x3 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg2n x3 j vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg3n sw k vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg1p sw close_b x4 vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xg2p x4 k vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xg3p sw j x4 vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* complement for the pmos gates
xbn swb sw vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbp swb sw vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
.ends driver
