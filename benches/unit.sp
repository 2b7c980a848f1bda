* unit: unit charges of C1..C4 drawn equal, measured as steps of vint through the integrator
.param scale1=1 scale2=1 scale3=1 scale4=1
.include benches/unit_body.sp
.end
