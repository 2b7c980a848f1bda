* integrator: charge-summing amplifier with Cy, which is also dumped between a and b
.subckt integrator s a b vint vcm ib i i_b d d_b ir ir_b vdd vss
xamp vcm s vint ib vdd vss amp2

* cy: top plate on the vint side, the plate that moves when cy leaves the feedback
xcy y1 y2 cap_cmim w=73u l=73u          ; 8 pF: lsb = q_r / cy, beta 0.2 with c1..c4 in t4

* cy in feedback, dumped, or integrator at unity
xi1 y1 vint i i_b vdd vss tg wn=4u wp=10u       ; on the moving plate: its junctions are radix error
xi2 y2 s i i_b vdd vss tg wn=8u wp=20u        ; y2 stays near vcm, so this one can be wide
xd1 y1 a d d_b vdd vss tg wn=8u wp=20u       ; opens with y1 back at vcm, so its width costs no signal charge
xd2 y2 b d d_b vdd vss tg wn=8u wp=20u
xir vint s ir ir_b vdd vss tg wn=4u wp=10u

* dummies on s and on cy's plate at vcm; y1 follows vint and gets none
xi2_s s i i_b vdd vss tg_dummy wn=8u wp=20u
xi2_y2 y2 i i_b vdd vss tg_dummy wn=8u wp=20u
xd2_y2 y2 d d_b vdd vss tg_dummy wn=8u wp=20u
xir_s s ir ir_b vdd vss tg_dummy wn=4u wp=10u

* wire load estimate
cw_y1 y1 vss 5f
cw_y2 y2 vss 37f
cw_s s vss 10f
cw_vint vint vss 10f
.ends integrator
