* unit_skew: unit charges with C1..C4 drawn at 0.8, 1.0, 1.2 and 1.4 times their value, measured as steps of vint
.param scale1=0.8 scale2=1.0 scale3=1.2 scale4=1.4
xcore a b o1 o2 s vcm_g vs_hi vs_lo ib1 ib2
+ ha ha_b hb hb_b n1 n1_b n2 n2_b n3 n3_b n4 n4_b f1 f1_b f2 f2_b f3 f3_b f4 f4_b t t_b ch ch_b
+ su su_b sd sd_b sr sr_b vdd 0 ucg_core scale1={scale1} scale2={scale2} scale3={scale3} scale4={scale4}
.include benches/unit_body.sp
.end
