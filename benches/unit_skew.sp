* unit_skew: unit charges with C1..C4 drawn at 0.8, 1.0, 1.2 and 1.4 times their value, measured as steps of vint
.param scale1=0.8 scale2=1.0 scale3=1.2 scale4=1.4
.include benches/unit_body.sp
.end
