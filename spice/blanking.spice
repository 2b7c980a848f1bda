* blanking: switch window and logic-supply monitor for every driver
* ports: clk (vddl logic) vddl en (vdd: switches may close) force (vdd: vddl not valid) valid vdd vss
* en falls at each rising clock edge for the blanking window and stays low while vddl is not valid
.subckt blanking clk vddl en force valid vdd vss
xshift clk clk_h clk_hb vddl vdd vss lvlshift

* delay line: rc on a long inverter, then two sharp inverters
xd1n r_in clk_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xd1p r_in clk_h vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrd r_in rc vss rhigh w=0.5u l=30u            ; about 80 kohm, sets the window with crd
xcrd rc vss cap_cmim w=9u l=9u                 ; about 120 fF
xd2n rc_b rc vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xd2p rc_b rc vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xd3n clk_db rc_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xd3p clk_db rc_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* window: open_b = nand(clk_h, clk_db) is low from the rising edge until the delayed edge
xw1n open_b clk_h w1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xw2n w1 clk_db vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xw1p open_b clk_h vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xw2p open_b clk_db vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* logic-supply monitor: vddl above about 0.8 V pulls sense low against a weak long pmos
xmn sense vddl vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmp sense vss vdd vdd sg13_hv_pmos w=0.3u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xv1n valid sense vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xv1p valid sense vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xv2n force valid vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xv2p force valid vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* en = open and valid, buffered for some 25 drivers
xe1n en_b open_b e1 vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xe2n e1 valid vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xe1p en_b open_b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xe2p en_b valid vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xe3n en en_b vss vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=21u pd=21u
xe3p en en_b vdd vdd sg13_hv_pmos w=20u l=0.4u as=9.6p ad=9.6p ps=41u pd=41u
.ends blanking
