# maecid datasheet (first cut, schematic)

maecid converts a 10-bit code into the VID reference of a voltage regulator: vout = 0.5 V + code x
VREF / 1024. A conversion takes one 27-clock frame; the held output changes only at the end of a frame.

**Noise.** Every charge error of the most significant digit reaches the output 256 times larger. The kT/C
noise of the first circulations is estimated at about 10 LSB rms of frozen error per word (an estimate from
hand analysis of the capacitor sizes; ngspice transients are noiseless and the .noise estimate of the model
is not built yet). The held output is converted again every 512 idle clocks (51.2 us), so this error is
redrawn at each refresh.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vref | in | analog | reference, 2.000 V; the output is ratiometric to it |
| vout | out | analog | held output, 0.5-2.5 V, into 10 pF in parallel with 1 Mohm |
| clk | in | 1.2 V | 10 MHz clock; a phase is one clock |
| rst_n | in | 1.2 V | asynchronous reset, active low |
| load | in | 1.2 V | takes code at the rising clock edge |
| code9..code0 | in | 1.2 V | code, binary |
| busy | out | 1.2 V | high while a loaded code has not reached vout |
| vdd | supply | | 3.0-3.6 V |
| vddl | supply | | 1.08-1.32 V |
| vss | ground | | |

## Operation

After reset the sequencer waits 64 clocks for the bias, then converts code 0 by itself. Until that first
word is held, and whenever vddl is below about 0.8 V, every capacitor is shorted, every amplifier runs at
unity and vout follows vlo (0.5 V). A load when idle is held 28 to 30 clocks later. A load during a frame
restarts it unless the frame has reached its two hold phases, in which case the new frame follows at once;
the last load wins. With no load, the stored code is converted again after 512 idle clocks; busy stays low.

## Characteristics

Schematic, with estimated wire loads, circuit at commit cf23ca1; the runs are those of the README's
results table, where each figure names its command and commit.

| parameter | condition | value |
|---|---|---|
| supply power | 3.3 V and 1.2 V, 27 C, converting code 1023 | 9.45 mW (9.45 from vdd) |
| held-output drift | 100 us, 110 C | 0.003 LSB |
| bias start-up | after a 100 ns supply ramp reaches 90 % | 0.16-0.36 us |
| vout while vddl is low, in reset and in the bias wait | vdd up first | 0.5 V within 24 mV |
| break-before-make window | every corner | 5.8-13.3 ns |
| load to held output | idle | 2.95 us (28 to 30 clocks; Icarus run of rtl/maecid_seq.sv with the settle schedule, and `make seq-cases`, at d2c4af0) |
| load to held output | load while the frame is in its hold phases | 3.05 us (same runs) |
| code-0 output | 27 C | 0.09 V (target 0.5 V): not yet working, see the README |

The conversion itself does not yet meet its rows: every code is held near the low rail. Until it does,
this page describes the interface and the blocks that work.
