* lvlshift: 1.2 V to 3.3 V level shifter for one switch control
* ports: in (vddl logic) out outb (vdd logic) vddl vdd vss
.subckt lvlshift in out outb vddl vdd vss

* complement on vddl
xinvn inb in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xinvp inb in vddl vddl sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* pull-downs: gate drive is only vddl, so wide
xpdn1 outb in vss vss sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdn2 out inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* cross-coupled loads, long enough to lose to the pull-downs at vddl 1.08 V, ss
xlp1 outb out vdd vdd sg13_hv_pmos w=0.6u l=0.8u as=0.29p ad=0.29p ps=2.16u pd=2.16u
xlp2 out outb vdd vdd sg13_hv_pmos w=0.6u l=0.8u as=0.29p ad=0.29p ps=2.16u pd=2.16u
.ends lvlshift
