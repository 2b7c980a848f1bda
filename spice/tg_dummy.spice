* tg_dummy: half-size dummies of both types on one side of a transmission gate
* a gate's opening charge splits about evenly between its ends; the dummy of each type, driven by the
* complementary edge, takes back the half left on x, so the cancellation tracks the corners. wn and wp
* are those of the gate it balances, en and enb its own enables
.subckt tg_dummy x en enb vdd vss wn=1u wp=2.5u

* drain and source on x; each dummy turns on at the edge on which the gate's other device turns off,
* so that the two charges reach a node that is still in a loop at about the same time
xn x enb x vss sg13_hv_nmos w={wn/2} l=0.45u ng=1 as={wn*0.24u} ad={wn*0.24u} ps={wn+0.96u} pd={wn+0.96u}
xp x en x vdd sg13_hv_pmos w={wp/2} l=0.40u ng=1 as={wp*0.24u} ad={wp*0.24u} ps={wp+0.96u} pd={wp+0.96u}
.ends tg_dummy
