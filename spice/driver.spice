* driver: one switch control, shifted to vdd and gated by the blanking window
* ports: ctl (vddl logic) en (vdd: window open) force (vdd: close regardless) sw swb vddl vdd vss
* sw = ctl.en + force
.subckt driver ctl en force sw swb vddl vdd vss
xshift ctl ctl_h ctl_hb vddl vdd vss lvlshift

* and-or-invert into swb
xan1 swb ctl_h x1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xan2 x1 en vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xan3 swb force vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xap1 x2 ctl_h vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xap2 x2 en vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xap3 swb force x2 vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* output: drives up to four gates of each polarity
xon sw swb vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xop sw swb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
.ends driver
