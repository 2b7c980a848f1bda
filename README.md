# maecid

maecid is a 10-bit charge-domain DAC on IHP SG13G2 that sets the voltage-identification (VID) reference of
a processor's adaptive-voltage-scaling regulator: vout = 0.5 V + code x VREF / 1024, 0.5 to 2.5 V in
1.953 mV steps at VREF = 2.000 V. Its linearity does not rest on matched capacitors: a capacitor Cx is
stepped between the virtual grounds of two OTAs, which copy the same unit charge onto whichever storage
capacitor each holds in its loop, and the running sum is multiplied by four by copying it onto four
capacitors at once. A word is five radix-4 signed digits, converted in a 27-phase frame (2.7 us at 10 MHz).
Whatever a frame adds independently of the code is cancelled by a null conversion: the sequencer also
converts a word of all-zero digits, and the flip-around hold holds VCM + VINT(word) - VINT(null).

Every block is transistors. The unit-charge generator core is drawn, DRC-clean and LVS-matched, and judged
alone on its extraction; the DAC rows still run the schematic core. The conversion meets its accuracy row at
tt (5.7 LSB) but not yet at the other corners, with mismatch, or in dnl and settling. The results table says
which rows are met.

## Block diagram

```
            code[9:0], load, clk, rst_n (1.2 V)
                         |
                 +-------v--------+      ctl[30:0]      +-------------------+
                 | maecid_seq     |--------------------->| 31 x (kit buffer, |
                 | (SystemVerilog,|  busy               |  level shifter,   |
                 |  d_cosim)      |---> busy            |  driver)          |
                 +----------------+                     +---------+---------+
                                                                  | switch enables, 3.3 V
  vref --> ladder --> vs_hi vcm_g vs_lo                            v
             |   vcm, vcm_h       |           +------------------------------+
             |         +----------v---------+ | ucg_core                     |
             |         |  OTA1 --a--Cx--b-- OTA2 <-> C1 C2 on a, C3 C4 on b |
             |         +----------+---------+ +--------------+---------------+
             |                    | s (summing node)         |
             |         +----------v---------+                |
             +-------->| integrator (amp2,  |<--- Cy dumped between a and b
                       |  Cy = 8 pF)        |
                       +----------+---------+
                                  | vint
                       +----------v-------------------+
                       | hold (amp2; two word and two |---> vout (regulator input: 10 pF || 1 Mohm)
                       |  null 2 pF capacitors)       |
                       +------------------------------+
   bias (beta multiplier): OTA1, OTA2, integrator, hold      monitor: vddl valid, resets the sequencer
```

## Results

Every DAC figure is the schematic's, with estimated wire loads; the drawn core is judged alone on its
extraction (`signoff/ucg_core.toml`), and inl and model_agreement are the model's. "CI run" is `bash .ci/run`
on a clean clone with an empty HOME (`signoff run` on `signoff/maecid.toml` and `signoff/ucg_core.toml`,
reltol 1e-3 and, in the DAC benches, a largest time step of 2 ns; see `doc/accuracy.md`, which varies reltol
only: convergence in the time step has not been shown) at commit cc7c2fd, verdict SIGNOFF OPEN for both. Every
row that misses is on `signoff/pending`.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| convert_typical | <= 8 LSB | met: 5.67 LSB (codes 0 -4.3, 256 +5.7, 512 -1.3, 768 +5.1, 1023 -3.5) | tt | CI run |
| convert | <= 8 LSB | met at tt; missed: 366 (ss_hot), 82.4 (ss_cold), 24.7 LSB (ff_cold) | every corner | CI run |
| zero | +-15 mV | met at tt: -8.4 mV; missed: -25.1 (ss_hot), +30.6 (ss_cold), -48.2 mV (ff_cold) | every corner | CI run |
| zero_mismatch | +-15 mV | missed: -21.9 mV (sample 3); -21.9 to +1.9 mV over the 16 samples, four outside | tt | CI run |
| dnl | <= 0.5 LSB | missed: 2.24 (tt), 984 (ss_hot), 93.5 (ss_cold), 1.50 LSB (ff_cold) | every corner | CI run |
| dnl_mismatch | <= 0.5 LSB | missed: 0.92 to 4.35 LSB over the 8 samples | tt | CI run |
| dnl_worst (project) | <= 0.5 LSB | missed: 9.01 (tt, 127/128), 302 (ss_hot), 79.9 (ss_cold), 9.72 LSB (ff_cold) | every corner | CI run |
| dnl_worst_upper (project) | <= 0.5 LSB | missed: 8.19 (tt, 895/896), 141 (ss_hot), 119 (ss_cold), 11.8 LSB (ff_cold) | every corner | CI run |
| settle | <= 0.5 LSB | missed: 6.90 (tt), 91.0 (ss_hot), 293 (ss_cold), 1.05 LSB (ff_cold) | every corner | CI run |
| ledger_circulation (project) | <= 0.3 mV | missed: 0.41 (tt), 8.49 (ss_hot), 0.39 mV (ss_cold); met: 0.21 mV (ff_cold) | every corner | CI run |
| ledger_digit (project) | <= 0.1 % | missed: 18.6 (tt), 157 (ss_hot), 21.0 (ss_cold), 3.5 % (ff_cold); radix error -0.19, +4.98, +0.57, -0.42 % | every corner | CI run |
| droop | <= 0.5 LSB | met only with the clock stopped: 0.120 (tt), 0.132 (ss_hot, ss_cold), 0.166 LSB (ff_cold), the hold alone; missed with the clock running, because each refresh replaces the held null and then the held word (`signoff/pending`, refresh-averaging) | every corner, 110 C | CI run |
| power | <= 10 mW | met: 7.35 mW | tt | CI run |
| unit_skew | <= 0.1 % | missed: 2.99 (tt), 14.1 (ss_hot), 8.53 (ss_cold), 1.41 % (ff_cold) | every corner | CI run |
| unit_drawn | <= 0.1 % | missed: schematic 2.11 (tt), 8.15 (ss_hot), 5.66 (ss_cold), 1.49 % (ff_cold); extracted core 1.44 (tt), 5.33 (ss_hot), 3.48 % (ss_cold), no value at ff_cold (`notes/unit-drawn-b-constant.md`) | every corner | CI run |
| ab_balance (project) | <= 2 fF | met: 1.51 fF (a 118.17 fF, b 116.65 fF of extracted wiring) | extracted core | CI run |
| pm_ota | >= 45 deg | met only on copies of the switch networks: 63.5-69.7 deg; missed on the real blocks at tt: 42.5 deg (OTA2 in H; `make stability-blocks`, `notes/stability-real-blocks.md`); the other corners have not been run on the real blocks (ss_hot was started and stopped at the bench's operating-point check; ss_cold and ff_cold were not started) | every corner | CI run |
| pm_integrator | >= 45 deg | met on the copies: 70.9-73.5 deg; met on the real blocks at tt: 65.3 deg; the other corners have not been run on the real blocks, as pm_ota | every corner | as above |
| pm_buffer | >= 45 deg | met on the copies: 76.4-86.4 deg; met on the real blocks at tt: 68.6 deg; the other corners have not been run on the real blocks, as pm_ota | every corner | as above |
| startup_slow, startup_fast | <= 20 us | met: 0 us, 0.17-0.40 us | every corner | CI run |
| powerup (project) | <= 50 mV | met: 8.5 (tt), 12.1 (ss_hot), 8.2 (ss_cold), 10.5 mV (ff_cold) | every corner | CI run |
| drivers_blank (project) | >= 5 ns | met: 5.78-13.3 ns; 6.5-11.8 ns at the crossings (`doc/crossings.md`) | every corner | CI run |
| sequencer_cases (project) | 0 | met: 0 failures | | CI run |
| sequencer_reset | 0 | met: 0 unknown outputs over 21024 samples (RTL and its Yosys netlist) | | CI run |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | met: 0 violations, setup slack 28.03 ns, hold slack 0.178 ns (slow and fast, 5 % derate) | | CI run |
| inl | <= 1 LSB | missed: 3.16 LSB (endpoint, code 375; best-fit 2.92), model | tt | `make model CORNER=tt`, 5daa1b4 |
| model_agreement | <= 0.5 LSB | missed: 29.2 LSB (code 1023) against the schematic's convert run, model (`notes/model-unit-gain.md`) | tt | `make model CORNER=tt CONVERT=build/convert_tt`, 5daa1b4 |
| sequencer_bench | 0 | not built yet | | |

One conversion of code 300 at tt (`make code CODE=300`) gave 1.0915 V against 1.0859 V (+2.83 LSB, 5.3
minutes) at 14645ea, whose circuit is that of the CI run.

The simulator's accuracy in reltol, each block at the range crossings, and every amplifier's loop on the real
blocks are in `doc/accuracy.md`, `doc/crossings.md` and `notes/stability-real-blocks.md`.

What the conversion was missing, and what was done (each in `notes/`). At tt: a unit digit's receiver
floated as an island (`dac-receiver-island.md`), the chain's middle node made every T4 take 4.05 times the
sum (`dac-chain-middle.md`), the hold buffer's reference dragged the integrator's (`dac-hold-reference-drag.md`),
each frame kept on C1..C4 what the last one left (`dac-frame-memory.md`) and Cy's dump through the OTAs
reached the next frame (`dac-cy-dump.md`). For the corners: the first digit's U1 now follows the same
edges as every other digit's (`dac-first-digit-history.md`), the switch charge on s, Cy's plate at vcm and
the near plates is taken back by half-size dummies of each type on the complementary edges
(`tg-dummy-balance.md`), the null is sampled through transmission gates (`hold-null-switch.md`) and the
OTA's output range covers the chain's swing at ss_hot (`ota_fc-output-range.md`). Code 0 now lands within
49 mV at every corner (from 0.28-0.67 V) and convert within 25 LSB at ff_cold (from 237). What is left: at
ss_hot the dump of Cy in C does not settle (`dac-dump-settling-ss.md`); an A-side unit and a B-side unit
differ, mostly in what reaches Cy (`unit-receive-transfer.md`), which sets dnl_worst; and a word reads
differently after a word than after a null (`dac-idle-memory.md`), which sets dnl and settle at tt.

The CI run at cc7c2fd took 95 minutes (`time bash .ci/run`: 683 CPU-minutes), of which the sign-off run of
`signoff/maecid.toml` took 94.7, over the 90-minute aim; `signoff/ucg_core.toml` ran beside it in 4 minutes.
Its three planted faults were caught. The minutes of each run, from its run folder (one thread a run; for
their first 20 minutes up to two other simulations shared the machine, so the early runs read a little
long):

| bench | frames a run | runs | minutes, summed | longest run, minutes |
|---|---|---|---|---|
| dnl | 7 | 12 | 244 | 34 |
| zero | 2 | 20 | 119 | 8 |
| convert | 6 | 4 | 91 | 30 |
| settle | 5 | 4 | 66 | 23 |
| dnl_worst | 5 | 4 | 66 | 22 |
| dnl_worst_upper | 5 | 4 | 59 | 20 |
| powerup | 2 | 4 | 30 | 11 |
| ledger | 2 | 4 | 23 | 8 |
| power | 2 | 1 | 6 | 6 |
| seq_flow | | 1 | 5 | 5 |
| unit, unit_skew, droop, startup, stability, drivers, seq_reset, seq_cases | | 1 or 4 each | under 2 each | under 1 |

A frame costs the same wherever it sits, and the ss_cold runs take about 1.5 times as long as the others,
because each matrix factorisation there costs about six times as much (`notes/dac-simulation-time.md`).

## Running it

Tools the project needs: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and pytest, KLayout's Python module
(`$PYTHON_EXE`) for the drawn core, Yosys and the OpenROAD flow scripts (`$FLOW_HOME`) for the sequencer,
and `signoff`, the project's sign-off command. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

One code converted at the typical corner, printing vout, its ideal value and the error in LSB (about
five minutes of CPU):

    make code CODE=300

The tests (the measurement code's tests, then `signoff run`, whole, on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and runs `make test`. `make layout` draws the core into
`build/gds/ucg_core.gds`; `make seq-reset` and `make seq-flow` run the sequencer's reset test and its
OpenROAD flow (about 7 CPU-minutes), both also part of the sign-off run. `make sim BENCH=NAME CORNER=tt` runs one bench of
`signoff/maecid.toml` while designing. `make lock` refreshes the committed copy of the locked limits;
nothing that `make test` runs reads outside the project.

Three sweeps are kept out of the sign-off run for their length, and their results are committed:
`make accuracy` runs dnl with each pair in both orders, zero and the ledger at tt at reltol 1e-3, 1e-4
and 3e-5 and writes `doc/accuracy.md` (about 250 CPU-minutes); `make crossings` runs each block's
shortest bench at the crossings of the supply, temperature and process ranges that no locked corner
covers and writes `doc/crossings.md`; `make stability-blocks CORNER=tt` reads every amplifier's loop on
the real blocks in each switched configuration (about 19 minutes a corner).

## Model

`model/maecid_model.sv` is a real-number model of the frame. It is stepped by the sequencer's own controls
(ctl[30:0] and vref in, vout out), so that the Booth digits, the order of the phases and the null frames
are those of `rtl/maecid_seq.sv`. At each control edge that it recognises it applies one equation:

| event | controls | equation |
|---|---|---|
| Z | ir and t closed together | Q = 0 |
| C, T4 | ch closes | Q <- 4 (1 - eps) s Q + q_c |
| U1 | su or sd closes | the sign; ha and hb say which sides take a unit |
| U2 | sr closes again | even digits receive on C1 and C3, odd ones on C2 and C4 |
| Td | t closes after U2 | Q <- Q + s sum Q_R (vref / 2 V)(1 + e_k) + q_u |
| H | wt0, wt1, nt0 or nt1 closes | that capacitor takes VINT = V0 + Q / Cy |
| hold | fw1, fn1, pr | VOUT = 0.75 vref + VINT_W - VINT_N + V_hold, or 0.25 vref in the preset |

s = 1 - exp(-t/tau) is the fraction of a transfer that settles in its t = 89 ns. A refresh, that is a word
whose digits equal the held word's, or any null after the first, moves the held value 1/K of the way to the
new conversion; a load of another code replaces it.

`model/fit.py` takes the parameters from block runs at one corner. `benches/amp2_loops.sp` runs inside the
model bench on the amp2 netlist that signoff gives it (the bench's cell), and its transfer step gives tau;
unit and ledger run through `signoff sim` on `signoff/maecid.toml` at the same corner.

| parameter | from | how |
|---|---|---|
| Cy, Q_R, e_1..e_4 | unit (q1_fc..q4_fc, cy_pf) | Q_R the mean of the four unit charges, e_k each against it |
| tau | amp2_loops (settle_error_ppm) | error 90 ns after a 1 V step = exp(-90 ns / tau) |
| eps, q_c | ledger (VINT at the end of every phase) | circulation fit of the null and word frames; the ledger's radix error less the model's own settling |
| q_u | ledger | mean digit step of the null frame |
| V0 | ledger | VINT at the end of Z in the null frame |
| V_hold | none yet | 0; no block run gives the hold buffer's offset alone |
| K | none | 64, a design choice; the circuit does not average yet |

The ledger also gives the four unit errors from its word's digits (ledger_e1_pct..ledger_e4_pct), which
are printed beside the unit bench's for comparison and are not used. The .noise estimate is not carried yet.

`make model CORNER=tt` runs the model bench of `sweeps/model.toml`, which runs unit, the transfer step and
ledger at that corner (about 8 CPU-minutes at tt), fits, converts all 1024 codes in Icarus and prints inl_max_lsb
(endpoint INL, against the line through codes 0 and 1023) and inl_best_fit_lsb. `CONVERT=DIR` compares
codes 0, 256, 512, 768 and 1023 with a finished convert run of `signoff sim` at the same corner and prints
agree_max_lsb; `CONVERT=run` adds that run (about 25 CPU-minutes). The bench fails when a run or a fit
fails. It is not part of the sign-off run, which has no time left for it.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file: `ota_fc`, `amp2`, `bias`, `tg`, `tg_dummy`, `lvlshift`, `driver`, `monitor`, `ladder`, `ucg_core`, `integrator`, `hold`, and the top `maecid` |
| `rtl/` | the sequencer `maecid_seq.sv` and its d_cosim shell |
| `benches/` | one ngspice deck a row, their post scripts, `dac.py` (load schedules and a clock model of the sequencer), `seq_cases.sv` |
| `model/` | the real-number model `maecid_model.sv`, its fit `fit.py` and `model_codes.sv`, which converts every code through the sequencer and the model |
| `tools/measure.py` | waveform measurements (DNL, unit spread, settling, drift, the ledger's fits), tested in `tests/` |
| `signoff/` | `maecid.toml`, the locked `maecid.limits.toml`, `pending`, and `ucg_core.toml` for the drawn core |
| `layout/` | `ucg_core.py`, which draws the unit-charge generator core from the kit's PCells (`make layout`) |
| `sweeps/` | runs kept out of the sign-off run: `code.toml` (`make code`), `accuracy.toml` and `accuracy.py`, `crossings.toml` and `crossings.py`, `stability.toml`, `model.toml` (`make model`), with `runs.py` which they share |
| `doc/` | `design_review.rst` (the review table and the status of each fix), `datasheet.md` with `ucg_core_layout.png`, and the generated `accuracy.md` and `crossings.md` |
| `notes/` | one note a design failure met: symptom, cause, fix |
