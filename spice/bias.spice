* bias: beta-multiplier current reference, ptat plus ctat halves, with start-up
.subckt bias ib_ota1 ib_ota2 ib_int ib_buf vdd vss

* beta multiplier, ptat
xm1 ptat_gate_n ptat_gate_n vss vss sg13_hv_nmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; weak inversion at 5 uA
xm2 ptat_gate_p ptat_gate_n degeneration vss sg13_hv_nmos w=80u l=1u ng=1 as=32p ad=32p ps=160.8u pd=160.8u ; 8x m1, n vt ln 8 across r1
xr1 degeneration vss vss rppd w=1u l=59u ; 15 k for 5 uA at tt
xm3 ptat_gate_n ptat_gate_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; two 2.5 uA units, l for matching
xm4 ptat_gate_p ptat_gate_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; two 2.5 uA units

* ctat half, vgs of m6 forced across r2
xm5 ctat_drive ptat_gate_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; one ptat unit biases m6
xm6 ctat_drive ctat_force vss vss sg13_hv_nmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; weak inversion, vgs falls 0.7 mV/K
xm7 ctat_gate_p ctat_drive ctat_force vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; follower closing the vgs loop
xc1 ctat_drive vss cap_cmim w=16u l=16u ; 0.4 pF dominant pole, loop margin 86 deg
xr2 ctat_force ctat_resistor_1 vss rppd w=1u l=71u ; r2, 355 sq in five, 7.5 uA at tt
xr3 ctat_resistor_1 ctat_resistor_2 vss rppd w=1u l=71u
xr4 ctat_resistor_2 ctat_resistor_3 vss rppd w=1u l=71u
xr5 ctat_resistor_3 ctat_resistor_4 vss rppd w=1u l=71u
xr6 ctat_resistor_4 vss vss rppd w=1u l=71u
xm8 ctat_gate_p ctat_gate_p vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u ; three 2.5 uA units

* start-up
xm9 pull_1 vss vdd vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; weak pull-up, 200 um of gate in four pieces
xm10 pull_2 vss pull_1 vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; 0.23 uA at tt, the only static cost
xm11 pull_3 vss pull_2 vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xm12 kick vss pull_3 vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xm13 kick ptat_gate_n vss vss sg13_hv_nmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; m1's density, 20x the pull-up once running
xm14 ptat_gate_p kick ptat_gate_n vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; source on m1, held off by -vgs1 when running

* outputs, one ptat unit and three ctat units each
xm15 ib_ota1 ptat_gate_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; 2.5 uA rising with temperature
xm16 ib_ota1 ctat_gate_p vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u ; 7.5 uA falling with temperature
xm17 ib_ota2 ptat_gate_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm18 ib_ota2 ctat_gate_p vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm19 ib_int ptat_gate_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm20 ib_int ctat_gate_p vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm21 ib_buf ptat_gate_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm22 ib_buf ctat_gate_p vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

.ends bias
