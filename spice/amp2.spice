* amp2: two-stage miller amplifier, pmos input pair, cascoded nmos load and driver, class-a output
* the defaults size the integrator; the hold buffer takes source_fingers=28 miller_side=52u zero_length=7.5u
.subckt amp2 inp inn out ibias vdd vss source_fingers=58 miller_side=27u zero_length=6.5u

* bias mirrors
xbias ibias ibias vss vss sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; diode for the 10 uA input, L=4u so the copies hold against drain voltage
xbias_to_source bias_source ibias vss vss sg13_hv_nmos w=80u l=4u ng=8 as=20p ad=16p ps=104u pd=83.2u ; 40 uA
xsource_diode bias_source bias_source vdd vdd sg13_hv_pmos w=40u l=0.8u ng=4 as=12p ad=8p ps=62.4u pd=41.6u ; 40 uA so the output swing kicking this gate recovers in about 5 ns
xbias_to_tail bias_tail ibias vss vss sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; 10 uA
xtail_diode bias_tail bias_tail vdd vdd sg13_hv_pmos w=10u l=0.8u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; own diode keeps the tail off the disturbed output-source gate

* cascode gates
xcascode_feed bias_cascode bias_source vdd vdd sg13_hv_pmos w=20u l=0.8u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; 20 uA, recovers from slewing kicks in about 6 ns
xcascode_bias bias_cascode bias_cascode vss vss sg13_hv_nmos w=5u l=4u ng=1 as=2p ad=2p ps=10.8u pd=10.8u ; about 1.18 V, leaves 0.32-0.37 V across the load
xbypass_cascode bias_cascode vss cap_cmim w=18u l=18u ; 0.5 pF
xdriver_feed bias_driver bias_source vdd vdd sg13_hv_pmos w=20u l=0.8u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; 20 uA
xdriver_bias bias_driver bias_driver vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u ; separate from the load cascodes: the output couples into this gate

* input pair
xtail tail bias_tail vdd vdd sg13_hv_pmos w=180u l=0.8u ng=18 as=40p ad=36p ps=208u pd=187.2u ; 185 uA, 0.7 V headroom at 1.5 V input and vdd 3.0 V
xinput_minus mirror inn tail tail sg13_hv_pmos w=200u l=0.5u ng=8 as=50p ad=40p ps=254u pd=203.2u ; weak inversion for gm, W.L 100 um2
xinput_plus first inp tail tail sg13_hv_pmos w=200u l=0.5u ng=8 as=50p ad=40p ps=254u pd=203.2u ; body on tail keeps the 1.5 V input in range at vdd 3.0 V

* cascoded mirror load
xload_mirror mirror_source mirror vss vss sg13_hv_nmos w=40u l=1u ng=2 as=16p ad=8p ps=81.6u pd=40.8u ; W.L 40 um2 for offset
xload_first first_source mirror vss vss sg13_hv_nmos w=40u l=1u ng=2 as=16p ad=8p ps=81.6u pd=40.8u ; mirror pole above 400 MHz
xcascode_mirror mirror bias_cascode mirror_source vss sg13_hv_nmos w=32u l=0.45u ng=2 as=12.8p ad=6.4p ps=65.6u pd=32.8u ; wide for a low vgs, small drain cap
xcascode_first first bias_cascode first_source vss sg13_hv_nmos w=32u l=0.45u ng=2 as=12.8p ad=6.4p ps=65.6u pd=32.8u

* output stage
xdriver out_source first vss vss sg13_hv_nmos w=180u l=0.45u ng=10 as=43.2p ad=36p ps=220.8u pd=184u ; gm 6.5 mS at 0.6 mA, small gate for about 10 dB of gain margin at beta 1
xdriver_cascode out bias_driver out_source vss sg13_hv_nmos w=320u l=0.45u ng=16 as=72p ad=64p ps=367.2u pd=326.4u ; gives the short driver its gain, low vdsat for 0.4 V swing
xsource out bias_source vdd vdd sg13_hv_pmos w={source_fingers*10u} l=0.8u ng={source_fingers}
+ as={(source_fingers/2+1)*4p} ad={source_fingers/2*4p} ps={(source_fingers/2+1)*20.8u} pd={source_fingers/2*20.8u} ; 10.4 uA a finger, even count

* miller compensation
xzero first zero vss rppd w=2u l={zero_length} ; 870 ohm at 6.5u: a longer one lifts a light load's crossover onto the shelf
xcompensation zero out cap_cmim w={miller_side} l={miller_side} ; 1.1 pF at 27u, 4.1 pF at 52u; bottom plate on the low-impedance output
.ends amp2
