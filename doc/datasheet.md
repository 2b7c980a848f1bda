# maecid datasheet (first cut, schematic)

maecid converts a 10-bit code into the VID reference of a voltage regulator: vout = 0.5 V + code x
VREF / 1024, ratiometric to VREF. A conversion takes one 27-clock frame and the held output changes only
at the end of a frame. Every frame is paired with a null conversion (all digits zero) held on its own
capacitor, and the hold subtracts the two, so that charge a frame adds whatever the code cancels.

**Noise.** Every charge error of the most significant digit reaches the output 256 times larger. The kT/C
noise of the first circulations is estimated at about 10 LSB rms of frozen error per word, from hand
analysis of the capacitor sizes. It is an estimate: ngspice transients are noiseless, and the .noise
estimate of the real-number model is not carried yet. The held value is converted again every 512 clocks,
so the error is redrawn at each refresh.

**Status.** At the typical corner the conversion meets its accuracy row (5.7 LSB at codes 0, 256, 512,
768 and 1023) and the code-0 output is within its limit; at the other corners, with mismatch, and for
dnl and settling it does not yet. The characteristics below say which rows are met and the README's
results table names the run of each.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vref | in | analog | reference, 2.000 V; draws about 0.25 mA, by the ladder's resistances with their end contacts at the kit's typical sheet resistance: the summing string (10.8 kohm) 0.18 mA, the generator string (40 kohm) 0.05 mA and the hold buffer's divider (106 kohm) 0.02 mA; 10 uA more while the preset is in use |
| vout | out | analog | held output, 0.5-2.5 V, into 10 pF in parallel with 1 Mohm |
| clk | in | 1.2 V | 10 MHz clock; a phase is one clock |
| rst_n | in | 1.2 V | asynchronous reset, active low; low at power-up until both supplies are in range (Operation) |
| load | in | 1.2 V | takes code at the rising clock edge |
| code9..code0 | in | 1.2 V | code, binary |
| busy | out | 1.2 V | high while a loaded code has not reached vout |
| vdd | supply | | 3.0-3.6 V |
| vddl | supply | | 1.08-1.32 V |
| vss | ground | | |

## Operation

rst_n must stay low until vdd and vddl are within their ranges, because the supply monitor watches vddl
only. After reset the sequencer waits 16 clocks for the bias, keeps C1..C4 in their rest connection for 4
clocks, converts a null word and then code 0 (or the code of a load seen meanwhile). Until that first word
is held, vout is preset to VREF/4 (0.5 V) by resistors around the hold buffer, and the same preset holds
whenever vddl is below about 0.8 V, which also resets the sequencer. A load when idle is held about 28
clocks later (2.8 us). A load during a word frame restarts it unless the frame has reached its hold
phases; a load during the first null waits for it. A null is converted every 512 clocks, and the stored
word is converted again 512 clocks after the last word; busy stays low through both.

## Characteristics

Schematic, with estimated wire loads, from the clean-clone `bash .ci/run` at cc7c2fd (the README's results
table names each run).

| parameter | condition | value |
|---|---|---|
| supply power | 3.3 V and 1.2 V, 27 C, converting code 1023 | 7.35 mW |
| held-output drift | 100 us, 110 C, clock stopped (the hold alone) | 0.120-0.166 LSB; with the clock running not met, because each refresh replaces the held null and then the held word |
| bias start-up | after a 100 ns supply ramp reaches 90 % | 0.17-0.40 us |
| vout while vddl is low, in reset and in the bias wait | vdd up first | 0.5 V within 8.2-12.1 mV |
| break-before-make window | every corner | 5.8-13.3 ns |
| load to held output | idle | 2.8 us (28 clocks) |
| code-0 output | tt, 27 C | 0.4916 V (target 0.5 V +- 15 mV); 16 mismatch samples -21.9 to +1.9 mV off, four outside; the other corners -48 to +31 mV off: not met |
| largest error at codes 0, 256, 512, 768, 1023 | tt | 5.7 LSB (code 256; limit 8); 24.7 (ff_cold), 82 (ss_cold) and 366 LSB (ss_hot): not met |
| dnl at 255/256, 511/512, 767/768 | tt | 2.24 LSB (limit 0.5): not met |
| unit charge | tt, unit bench | 16.01-16.35 fC at vs = 7.50 mV (LSB x Cy = 15.64 fC; vs sets the whole conversion's gain) |

## Drawn core

The unit-charge generator core is drawn from the kit's PCells by `layout/ucg_core.py` (`make layout`
writes `build/gds/ucg_core.gds`) and signed off by `signoff/ucg_core.toml`. OTA1 with the A-side
switches lies left of the axis and OTA2 with the B-side switches is its mirror image. C1, C2 and C4, C3
stand in one row with a dummy at each end, and the two halves of Cx are stacked on the axis. Each net
runs on its own metal3 track of one channel between the devices and the capacitors, and an A-side net
shares its track with its B-side image.

![ucg_core](ucg_core_layout.png)

| parameter | value |
|---|---|
| size | 1157 x 165 um |
| DRC (kit deck), LVS | clean, match |
| wiring on a and b | 118 and 117 fF, of which 37 fF to the amplifier's tail |
| wiring imbalance, a against b | 1.51 fF (limit 2 fF, 0.05 % of 2 Cx) |
| unit spread, extracted core | 1.44 (tt), 5.33 (ss_hot), 3.48 % (ss_cold); not measured at ff_cold |

The unit spread and the wiring imbalance are from `signoff run signoff/ucg_core.toml` in the same CI run; the schematic core reads
2.11 % at tt. At ff_cold the B-side units carry a constant charge larger than half a unit, and the
unit bench's post script stops there (`notes/unit-drawn-b-constant.md`).

## Model

`model/maecid_model.sv` is a real-number model of the frame, stepped by the sequencer's own controls.
`model/fit.py` fits its unit charges, radix error, constant charges, transfer time constant and offset
from the unit, integrator-transfer and ledger benches at one corner (`make model CORNER=tt`). At tt it
gives an endpoint INL of 3.16 LSB (best fit 2.92 LSB, limit 1 LSB), set by the spread of the four unit
charges weighed 256 times in the first digit, and it lies 29.2 LSB from the schematic's convert run at
code 1023 (`notes/model-unit-gain.md`). These are model figures from commit 5daa1b4, at tt only; the
hold buffer's offset and gain and the .noise estimate are not in the model yet, and the model bench is
run outside the sign-off run.

What is not met: convert and zero at the corners other than tt, zero's mismatch samples, dnl and its
samples, dnl_worst, settle, the ledger rows and the unit spread, for the reasons in the README and `signoff/pending`. The real-number
model and the sequencer's bench around it are not built, and the DAC's rows still run the schematic
core. The sequencer's reset test and its OpenROAD flow are met (`make seq-reset`, `make seq-flow`).
