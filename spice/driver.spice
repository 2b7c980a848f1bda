* driver: one switch control, level-shifted and buffered for the transmission gates it closes
* break before make: the shifter's output falls through its wide pull-down but rises only through a
* weak load, so every switch opens within about 2 ns of its control and closes some 7 ns later
.subckt driver ctl fo fc sw swb vddl vdd vss
xshift ctl fo fc on on_b vddl vdd vss lvlshift
xdelay on vss cap_cmim w=4.5u l=4.5u    ; 30 fF on the weak rise: a switch closes some 7 ns after its control

* buffers on the slow-rising side: up to four gates of each polarity
xbn swb on vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbp swb on vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsn sw swb vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsp sw swb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
.ends driver
