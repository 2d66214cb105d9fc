# lissome-ramp

lissome-ramp is a current-to-frequency converter IP for SKY130 sensor-interface chips. It turns an input current of 2 to 100 uA into a pulse train whose frequency is linear in that current, about 9 MHz at full scale. It runs from 1.3 to 1.5 V (1.4 V nominal) at 0 to 70 C. A bulk-driven PMOS low-voltage current mirror with resistive bandwidth compensation copies the input onto a 25 pF MIM capacitor. A comparator, a latching one-shot and a 12 ohm NMOS switch reset the capacitor each time the ramp reaches the 0.4 V trip level.

Every block is hand-written SPICE on sky130A's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The converter has been simulated as a schematic only. No layout has been drawn yet.

## 1 Block diagram

```
                 vdd
                  |
 iin  -->  lr_mirror  --ramp--+-------------> lr_comparator --cmp--> lr_oneshot --rst--+--> lr_buffer --> fout (1 pF)
                  ^            |                     ^                     ^            |
                  |       lr_integrator <------------|---------------------|------------+ (reset gate)
                  |                                vtrip (0.4 V)           |
 ibias -->  lr_bias  --- Ib line to M4/M5, bias lines to comparator and one-shot ---+
```

The top cell `lr_converter` holds only the six leaf cells and the estimated wire loads between them. Its ports are listed below.

| Port  | Direction | Level | Source or load in the testbenches |
|-------|-----------|-------|-----------------------------------|
| vdd   | supply    | 1.3 to 1.5 V | ideal source, ramped in 1 us in conv_start |
| vss   | ground    | 0 V | |
| iin   | input     | 2 to 100 uA into the pin | current source with 1 GOhm and 1 pF in parallel |
| ibias | input     | 10 uA into the pin | current source with 1 MOhm and 1 pF in parallel |
| vtrip | input     | 0.4 V | source through 1 kOhm |
| fout  | output    | CMOS pulse, about 5 ns wide | 1 pF |

## 2 Results

The table below gives the worst figure over the corners tt (1.4 V, 27 C), ss_cold (1.3 V, 0 C), ss_hot (1.3 V, 70 C) and ff_hot (1.5 V, 70 C), with resistors and capacitors at their high corner at ss and low at ff. Every figure comes from the schematic netlist. The run is `signoff run signoff/lissome_ramp.toml` (the CI run) unless the table names `make supply`, which runs the conv_supply bench through `signoff sim` at each corner.

| Row | Limit | Worst (where) | Range over corners | Bench, run | Status |
|-----|-------|---------------|--------------------|------------|--------|
| Mirror copy error, 5 to 100 uA | at most 10% | 3.80% (ss_cold) | 1.22 to 3.80% | mirror_dc, signoff run | met |
| Mirror gain flatness, 5 to 100 uA | at most 1.5% | 2.17% (ff_hot) | 0.89 to 2.17% | mirror_dc, signoff run | missed at ff_hot |
| Mirror bandwidth at 50 uA | at least 20 MHz | 32.8 MHz (ff_hot) | 32.8 to 39.7 MHz | mirror_ac, signoff run | met |
| Mirror peaking | at most 1 dB | 0.41 dB (ss_cold) | 0.10 to 0.41 dB | mirror_ac, signoff run | met |
| Pulses counted at every input | at least 3 | 3 | 3 to 4 | conv_sweep, signoff run | met |
| Full-scale frequency at 100 uA | 7 to 13 MHz | 7.76 MHz (ss_cold) | 7.76 to 10.51 MHz | conv_sweep, signoff run | met |
| Nonlinearity, 2 to 100 uA | at most 2.5% FS | 1.45% (ss_cold) | 0.97 to 1.45% | conv_sweep, signoff run | met |
| f/I against 20 uA, down to 2 uA | at most 10% | 5.44% (ff_hot) | 3.72 to 5.44% | conv_sweep, signoff run | met |
| The same in 20 mismatch samples a corner | at most 10% | 6.15% (ff_hot, sample 8) | 3.49 to 6.15% | conv_low, signoff run | met |
| Frequency shift at 50 uA, 1.3 to 1.5 V, 0 and 70 C | at most 3% | 2.52% (ss, 0 C) | 1.53 to 2.52% | conv_supply, make supply | met, not judged by signoff run |
| Supply current at 100 uA, less the input's copy | at most 200 uA | 146 uA (tt) | | conv_power, signoff run | met |
| Pulses in 3 us after a 1 us supply ramp | at least 5 | 12 (ss_hot) | 12 to 16 | conv_start, signoff run | met |
| Model against transistors at 50 uA | at most 2% | | | model | not built |

At tt the transfer runs from 0.203 MHz at 2 uA to 9.08 MHz at 100 uA (conv_sweep at tt, `make sweep`). The stretch goals are 40 MHz of mirror bandwidth (32.8 to 39.7 MHz, missed) and 0.3% period jitter at 10 uA (not measured until the model exists).

## 3 Use

The typical I-to-f sweep, with its full-scale frequency, nonlinearity and f/I figures, is run by

```
make sweep
```

The tests are run by

```
make test
```

which runs the pytest suite of the measurement package and then `signoff run signoff/lissome_ramp.toml`, the whole sign-off at every corner. `make supply` and `make blocks` run the supply sweep and the comparator, one-shot and integrator benches at every corner. CI (`.ci/run`) installs the Python packages, runs `make test`, `make supply` and `make blocks`, and prints the pending list.

## 4 Tools

The project needs the tools below.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off. It simulates every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. |
| ngspice 45 | every simulation |
| sky130A PDK under `$PDK_ROOT` | device models |
| Python 3.11 with numpy, scipy and pytest | the figures package `lissome_ramp` and its tests (`requirements.txt`) |
| GNU make | the targets above |

## 5 Open items

Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its reason. CI prints that list after the sign-off.

## 6 Files

| Path | Contents |
|------|----------|
| `spice/` | one hand-written subcircuit a leaf cell, and the top `lr_converter` |
| `bench/` | ngspice testbenches, one a figure group |
| `lissome_ramp/` | the Python package that turns converter waveforms into figures |
| `tests/` | pytest suite, its input cases and the planted fault |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/design_note.rst` | design note: changes from the published mirror, dead time, well forward bias, design failures |
| `doc/design_review.rst` | findings of the plan review and the benches that cover them |
