* monitor: logic-supply monitor; force is high while vddl is below about 0.8 V
.subckt monitor vddl force vdd vss

* vddl pulls sense low against a weak long pmos
xmn sense vddl vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmp sense vss vdd vdd sg13_hv_pmos w=0.3u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* two inverters, the last sized for some 25 force gates
xv1n valid sense vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xv1p valid sense vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xv2n force valid vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xv2p force valid vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
.ends monitor
