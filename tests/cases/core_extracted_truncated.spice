* a small extracted core: a carries 3 fF + 0.5 fF to b, b carries 1.5 fF + 0.5 fF to a
.subckt core a b o1 o2 vss
X0 o1 a vss vss sg13_hv_nmos w=1u l=0.45u
Cw0 a b 0.5f
Cw1 a vss 2e-15
