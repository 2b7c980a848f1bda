* unit: unit charges of C1..C4 drawn equal, measured as steps of vint through the integrator
.param scale1=1 scale2=1 scale3=1 scale4=1
* no scale parameters on the core, so that its extracted netlist stands in for it
xcore a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2
+ ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b f1 f1_b f2 f2_b f3 f3_b f4 f4_b t t_b ch ch_b
+ su su_b sd sd_b sr sr_b vdd 0 ucg_core
.include benches/unit_body.sp
.end
