# stability: the bench measured copies of the switch networks

- Symptom: benches/stability.sp built its own copy of each amplifier's switches and capacitors, with the
  single-capacitor hold that the null conversion replaced, and broke each loop with a series voltage
  source alone. It read the OTA in Z at 121 deg, where a deck on the real blocks read 52-54 deg.
- Cause: the copies tied Cx and Cy to ground where the real core puts them on b, and a series source
  alone reads high when the gate is not the high impedance at crossover.
- Fix, in part: benches/stability_blocks.sp instantiates ucg_core, integrator and hold by their ports,
  once for each switched configuration, with every enable tied to vdd or 0. A series source cannot be
  placed at an amplifier's output inside a block, and a wrapper of the same name as the amplifier cell is
  dropped by signoff, so each loop is found from test currents alone (below). It takes about 19 minutes
  a corner, so it runs outside the sign-off run (`make stability-blocks`), and the sign-off run's
  stability rows are still judged on the copies (pending row stability-blocks).
- Figures at tt (`signoff sim signoff/maecid.toml stability --corner tt --samples 0`, the deck then named
  stability, on the tree before the dummy switches of notes/tg-dummy-balance.md): pm_ota_deg 42.5
  (OTA2 in H, loop-hold with C3/C4 on o2; OTA1 and OTA2 43.0 and 43.2 deg in C, at 86 MHz), pm_int_deg
  65.3 (first half of the second Z), pm_buf_deg 68.6. The worst states, with every figure:

  | state | OTA1 | OTA2 | integrator | buffer |
  |---|---|---|---|---|
  | safe | 46.2 | 46.5 | 78.4 | 72.8 |
  | transfer | 100.4 | 104.0 | 69.5 | 68.6 |
  | first Z | 91.6 | 97.8 | 68.7 | 68.6 |
  | second Z, first half | 94.3 | 93.6 | 65.3 | 68.6 |
  | second Z, second half | 54.4 | 54.9 | 78.4 | 68.6 |
  | C | 43.0 | 43.2 | 78.4 | 68.6 |
  | U1 first half | 65.3 | 65.3 | 70.5 | 68.6 |
  | U1, d = 1 | 52.3 | 61.6 | 70.5 | 68.6 |
  | U1, d = 0 | 50.3 | 51.4 | 70.5 | 68.6 |
  | U2 | 50.4 | 50.3 | 70.5 | 68.6 |
  | H, word | 45.5 | 42.5 | 72.3 | 68.6 |
  | H, null | 45.5 | 42.5 | 72.7 | 68.6 |

  At ss_hot the run stopped at its own operating-point check (an amplifier output 0.337 V from its
  level), probably leakage at 110 C across the 1 Gohm dc paths; ss_cold and ff_cold were not run. The
  cause of the OTA's low margin in H and C is not found.

# stability: loop gain from three test currents

A test current is injected in turn at the amplifier's output, inverting input and non-inverting input,
and the node voltages give the 3 x 3 impedance matrix there. Every other part of the circuit is
reciprocal at these nodes (switches carry no dc current), so the asymmetric part of the admittance
matrix is the amplifier's forward transadmittance. Replacing it by an independent source gives the
return ratio at the output: q = D12 Z21 + D13 Z31 and T = q / (1 - q), with D1k = Y1k - Yk1.

| test circuit (tt, raw ngspice) | Middlebrook at the output | three currents | series source at inp |
|---|---|---|---|
| amp2 at unity, 10 fF on s, 1 pF from out to inp | 67.7 deg, 174 MHz | 68.0 deg, 173 MHz | |
| amp2 at unity, 8 pF on s, 1 pF from out to inp | 49.3 deg, 55 MHz | 49.4 deg, 55 MHz | |
| ota_fc loop-hold, 1 pF on a | 46.5 deg, 173 MHz | 46.5 deg, 173 MHz | 52.5 deg |
| ota_fc loop-hold, 10 pF on a | 82.8 deg, 26 MHz | 82.8 deg, 26 MHz | 85.1 deg |
| amp2 at unity, 10 fF on s | 77.4 deg, 201 MHz | | 90.2 deg |

Injection at the non-inverting input alone reads up to 13 deg high, because the two inputs reach the
output through different paths (one through the mirror). Dropping the non-inverting node from the
matrix fails where the output reaches it (vcm through a sampling capacitor).

The 12 configurations share no node except vdd and the ideal 2.0 V reference, so every copy takes
its test current in the same ac run. Each ac run repeats the operating point (about 90 s at tt with
12 copies, 23k equations, about 5800 iterations of gmin stepping), which sets the run time. ngspice's
sp analysis with 144 ports instead took over 10 minutes for one copy.
