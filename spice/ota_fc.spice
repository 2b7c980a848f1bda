* ota_fc: folded-cascode OTA holding one end of Cx
.subckt ota_fc inp inn out ibias vdd vss

* bias reference
xbias_reference ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 uA, one finger of the sinks

* tail bias, 2.5 uA
xbias_tail_sink bias_tail ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; quarter of the reference
xbias_tail_diode bias_tail bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1/80 of the tail

* cascode bias stacks, 2.5 uA each
xbias_low_source bias_low bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; copy of the tail diode
xbias_low_diode bias_low bias_low bias_low_stack vss sg13_hv_nmos w=1.85u l=0.45u ng=1 as=0.629p ad=0.629p ps=4.38u pd=4.38u ; density of the lower cascodes
xbias_low_triode bias_low_stack bias_low vss vss sg13_hv_nmos w=0.5u l=3.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fold nodes at 0.39-0.46 V over the corners
xbias_high_source bias_high bias_tail vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; copy of the tail diode
xbias_high_diode bias_high bias_high bias_high_stack vss sg13_hv_nmos w=1.85u l=0.45u ng=1 as=0.629p ad=0.629p ps=4.38u pd=4.38u ; density of the lower cascodes
xbias_high_triode bias_high_stack bias_high vss vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.18-0.20 V across the lower cascodes, 25-55 mV above vdsat, for out down to 0.9 V
xbias_pcascode_sink bias_pcascode ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; quarter of the reference
xbias_pcascode_triode bias_pcascode_stack bias_pcascode vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.36-0.42 V across the mirror
xbias_pcascode_diode bias_pcascode bias_pcascode bias_pcascode_stack vdd sg13_hv_pmos w=1.75u l=0.7u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; density of the pmos cascodes

* tail
xtail tail bias_tail vdd vdd sg13_hv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; 0.2 mA, l for output resistance

* input pair
* sized for gm and for the fold-node pole; the offset repeats in every rest state and cancels
xinput_plus drain_plus inp tail tail sg13_hv_pmos w=600u l=0.4u ng=20 as=123p ad=114p ps=668.2u pd=607.6u ; gm/id 18 at 0.1 mA, 1.8 mS, bulk on tail
xinput_minus drain_minus inn tail tail sg13_hv_pmos w=600u l=0.4u ng=20 as=123p ad=114p ps=668.2u pd=607.6u


* drain bootstrap
* the pair's drains sit a fixed drop below the tail, so a common-mode step charges neither the
* gate-source nor the gate-drain capacitance: a step of inn in loop-hold takes about 5 fF/V
xshift_diode shift shift tail tail sg13_hv_pmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; vsg above the shields' by 0.25-0.29 V, the pair's vds
xshift_sink shift ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 uA: at 2.5 uA its recovery after a slew left 2e-4 at 90 ns
xshield_plus fold_mirror shift drain_plus tail sg13_hv_pmos w=80u l=0.4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u ; narrow: its drain is on the fold node
xshield_minus fold_out shift drain_minus tail sg13_hv_pmos w=80u l=0.4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u


* nmos sinks
xsink_mirror fold_mirror ibias vss vss sg13_hv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; 0.16 mA, l for output resistance
xsink_out fold_out ibias vss vss sg13_hv_nmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u


* folded cascodes, two high for gain
xcascode_low_mirror cascode_mirror bias_low fold_mirror vss sg13_hv_nmos w=45u l=0.45u ng=4 as=11.925p ad=8.55p ps=69.62u pd=46.52u ; 54 uA a branch sets the fold-node pole
xcascode_low_out cascode_out bias_low fold_out vss sg13_hv_nmos w=45u l=0.45u ng=4 as=11.925p ad=8.55p ps=69.62u pd=46.52u

xcascode_high_mirror mirror bias_high cascode_mirror vss sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; small: out capacitance and the gate resistance make a pole
xcascode_high_out out bias_high cascode_out vss sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

xcascode_p_mirror mirror bias_pcascode mirror_source vdd sg13_hv_pmos w=64.5u l=0.7u ng=6 as=15.48p ad=12.255p ps=88.88u pd=66.78u ; l for gain, w for out up to 2.1 V at 3.0 V
xcascode_p_out out bias_pcascode out_source vdd sg13_hv_pmos w=64.5u l=0.7u ng=6 as=15.48p ad=12.255p ps=88.88u pd=66.78u


* low-voltage cascode mirror
xmirror_diode mirror_source mirror vdd vdd sg13_hv_pmos w=22u l=0.4u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u ; short and small: half the signal passes this pole
xmirror_out out_source mirror vdd vdd sg13_hv_pmos w=22u l=0.4u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u

.ends ota_fc
