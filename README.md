# lissome-ramp

lissome-ramp is a current-to-frequency converter IP for SKY130 sensor-interface chips. It turns an input current of 2 to 100 uA into a pulse train whose frequency is linear in that current, about 10 MHz at full scale (9.48 MHz in conv_sweep at tt, mirror, integrator and comparator extracted). It runs from 1.3 to 1.5 V (1.4 V nominal) at 0 to 70 C. A bulk-driven PMOS low-voltage current mirror with resistive bandwidth compensation copies the input onto a 25 pF MIM capacitor. A comparator, a latching one-shot and an NMOS switch of 12 ohm (integrator_reset at tt, extracted) reset the capacitor each time the ramp reaches the 0.4 V trip level. A 543 ohm res_high_po resistor between the ramp node and the capacitor's top plate makes each trip come Rz C early, which cancels most of the reset dead time and the bow that it puts into the transfer curve.

Every block is hand-written SPICE on sky130A's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The mirror, the integrator and the comparator are drawn, each by a short klayout.db script (`layout/`), and every converter bench simulates their extracted netlists. The bias cell, the one-shot and the buffer are simulated as schematics with estimated wire loads. A Python model of errors and noise, fed by block runs at each corner, agrees with the transistors at 50 uA within the 2% row at every corner (model bench in `signoff run signoff/lissome_ramp.toml`) and runs the long linearity and dynamic-range records. A gated counter in SystemVerilog (`rtl/lr_counter.sv`), placed and routed by the PDK's stock OpenROAD flow, turns the pulse rate into a code over a gate of 2^7 to 2^19 cycles of a 50 MHz clock. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
                 vdd
                  |
 iin  -->  lr_mirror  --ramp--+-------------> lr_comparator --cmp--> lr_oneshot --rst--+--> lr_buffer --> fout (1 pF)
                  ^            |                     ^                     ^            |
                  |       lr_integrator <------------|---------------------|------------+ (reset gate)
                  |                                vtrip (0.4 V)           |
 ibias -->  lr_bias  --- Ib line to M4/M5, bias lines to comparator and one-shot ---+

 fout ------> lr_counter (toggle, 2-flop synchroniser, gate of 2^gate_log2 clk cycles) --> code[19:0], valid
 clk (50 MHz), rst_n, gate_log2[4:0] --^
```

The drawn cells are listed below. Each is judged on its own by `signoff run signoff/CELL.toml`, which ends SIGNOFF PASS for all three in the CI run of section 2: no DRC error in KLayout's deck or in Magic, an LVS match, and its locked row on the extracted cell at every corner (the mirror's copy error; for the integrator and the comparator, full scale at 100 uA with that cell extracted and the others schematic). Area and wiring capacitance (Magic, capacitance only) come from the same runs. The layouts are drawn by `layout/lr_mirror.py`, `layout/lr_integrator.py` and `layout/lr_comparator.py` on the shared shapes of `layout/shapes.py` (`make layout`), which also write the pictures.

| Cell | Size | Area | Wiring | Own row over the corners |
|------|------|------|--------|---------------------------------|
| lr_mirror | 121.3 x 69.8 um | 8,466 um2 | 739 fF | copy error at most 4.21% |
| lr_integrator | 115.5 x 129.8 um | 14,991 um2 | 1,185 fF | full scale 8.65 to 10.86 MHz |
| lr_comparator | 51.9 x 57.5 um | 2,986 um2 | 179 fF | full scale 8.75 to 11.11 MHz |

![lr_mirror layout](doc/lr_mirror_layout.png)

![lr_integrator layout](doc/lr_integrator_layout.png) ![lr_comparator layout](doc/lr_comparator_layout.png)

The top cell `lr_converter` holds only the six leaf cells and the estimated wire loads between them. Its ports are listed below.

| Port  | Direction | Level | Source or load in the testbenches |
|-------|-----------|-------|-----------------------------------|
| vdd   | supply    | 1.3 to 1.5 V | ideal source, ramped in 1 us in conv_start |
| vss   | ground    | 0 V | |
| iin   | input     | 2 to 100 uA into the pin | current source with 1 GOhm and 1 pF in parallel |
| ibias | input     | 10 uA into the pin | current source with 1 MOhm and 1 pF in parallel |
| vtrip | input     | 0.4 V | source through 1 kOhm |
| fout  | output    | CMOS pulse, about 5 ns wide | 1 pF |

The counter `lr_counter` is a separate module with the ports below. It runs from the converter's supply, and its code is the count of fout pulses in the last gate, within one count at the gate's ends.

| Port      | Direction | Width | Function |
|-----------|-----------|-------|----------|
| clk       | input     | 1  | reference clock, 50 MHz |
| rst_n     | input     | 1  | reset, asserted low asynchronously, released on clk |
| fout      | input     | 1  | converter output, asynchronous to clk |
| gate_log2 | input     | 5  | gate of 2^gate_log2 clk cycles, read as 7 to 19 |
| code      | output    | 20 | fout pulses counted in the last gate |
| valid     | output    | 1  | high for one clk cycle when code is updated |

## 2 Results

The table below gives each row's figure at the corners tt (1.4 V, 27 C), ss_cold (1.3 V, 0 C), ss_cold_lowrc (1.3 V, 0 C, resistors and capacitors low), ss_hot (1.3 V, 70 C) and ff_hot (1.5 V, 70 C), with resistors and capacitors at their high corner at ss and low at ff unless named. The mirror, the integrator and the comparator are the netlists extracted from their layouts (Magic, capacitance only), and the bias cell, the one-shot and the buffer are schematics with estimated wire loads. Every figure comes from `signoff run signoff/lissome_ramp.toml` in the CI run of a clean clone of commit 62d37a1 (22.1 min on 8 cores), which ends SIGNOFF PASS with every row met and its three planted faults caught. The mismatch row gives each corner's worst of 20 samples and does not run ss_cold_lowrc. The supply row gives each corner's worse temperature, and it steps its own supply, so ss_cold and ss_hot give the same figure. The supply current row is judged at tt only. The model figures are model bench figures against the transistor converter at 50 uA. The counter's function and flow rows are judged once, by command benches that set their own conditions: its testbench runs the RTL in Icarus, and its flow times the routed counter at the PDK's ss_n40C_1v28 and ff_n40C_1v56 libraries with a 5% derate. Its co-simulation with the transistor converter runs at every corner. Every row is met.

| Row | Limit | tt | ss_cold | ss_cold_lowrc | ss_hot | ff_hot | Bench |
|-----|-------|----|---------|---------------|--------|--------|-------|
| Mirror copy error, 5 to 100 uA | at most 10% | 1.23% | 3.40% | 4.21% | 1.52% | 1.27% | mirror_dc |
| Mirror gain flatness, 5 to 100 uA | at most 1.5% | 0.36% | 0.47% | 1.13% | 0.61% | 1.06% | mirror_dc |
| Mirror bandwidth at 50 uA | at least 20 MHz | 35.7 MHz | 37.5 MHz | 31.8 MHz | 33.1 MHz | 30.3 MHz | mirror_ac |
| Mirror peaking | at most 1 dB | 0.13 dB | 0.30 dB | 0.07 dB | 0.14 dB | 0.11 dB | mirror_ac |
| Pulses counted at every input | at least 3 | 3 | 3 | 3 | 3 | 4 | conv_sweep |
| Full-scale frequency at 100 uA | 7 to 13 MHz | 9.48 MHz | 8.39 MHz | 9.83 MHz | 8.67 MHz | 10.54 MHz | conv_sweep |
| Nonlinearity, 15 inputs evenly spaced from 2 to 100 uA | at most 2.5% FS | 0.34% | 0.38% | 0.72% | 0.65% | 0.11% | conv_sweep |
| f/I against 20 uA, down to 2 uA | at most 10% | 0.64% | 0.03% | 1.26% | 0.56% | 1.74% | conv_sweep |
| The same, worst of 20 mismatch samples | at most 10% | 2.18% | 1.25% |  | 1.75% | 3.39% | conv_low |
| Frequency shift at 50 uA, 1.3 to 1.5 V, worst of 0 and 70 C | at most 3% | 2.24% | 2.45% | 2.57% | 2.45% | 1.96% | conv_supply |
| Supply current at 100 uA, less the input's copy | at most 200 uA | 156 uA |  |  |  |  | conv_power |
| Pulses in 3 us after a 1 us supply ramp | at least 5 | 14 | 12 | 15 | 13 | 15 | conv_start |
| Model against transistors at 50 uA | at most 2% | 0.09% | 0.10% | 0.09% | 0.11% | 0.10% | model |
| Period jitter at 10 uA, estimate (stretch) | at most 0.3% | 0.050% | 0.047% | 0.052% | 0.051% | 0.055% | model |
| Co-simulated code against fout pulses at 100 uA, gate of 2^7 cycles | at most 1 count | 0 | 0 | 0 | 0 | 0 | conv_counter |
| Counter codes against the pulses of their gate, and reset test | 0 failures | 0 (64 codes, 18 cases) | | | | | counter_bench |
| Counter slack at ss_n40C_1v28, worst of setup and hold | at least 0 ns | 0.422 ns (hold; setup 0.752 ns) | | | | | counter_flow |
| Counter slack at ff_n40C_1v56, worst of setup and hold | at least 0 ns | 0.196 ns (hold) | | | | | counter_flow |
| Counter routing and DRC violations | 0 | 0 | | | | | counter_flow |

The routed counter is 8,763 um2 of core with 418 cells and 72 flip-flops (`make counter-flow`, the flow run of counter_flow). The picture below is generated by `scripts/counter_layout.py` from the flow's GDS.

![lr_counter layout](doc/lr_counter_layout.png)

At tt the transfer runs from 0.189 MHz at 2 uA to 9.48 MHz at 100 uA, with 0.34% of full scale nonlinearity (conv_sweep at tt in the CI run of commit 62d37a1, mirror, integrator and comparator extracted). The plot below shows that run. It is generated by `scripts/plot_sweep.py` (`make plot`, and `make plots` from its tt run).

![I-to-f curve at tt](doc/i_to_f_tt.png)

The next two plots show the same sweep at every corner, from the same CI run. The second gives each corner's residual from its own best-fit line, in % of its full-scale frequency, so its worst point is the nonlinearity figure of that corner. Both are generated by `scripts/plot_corners.py` (`make plots`).

![I-to-f curves at every corner](doc/i_to_f_corners.png)

![Residual from the best-fit line at every corner](doc/nonlinearity_residual.png)

The stretch goals are 40 MHz of mirror bandwidth and 0.3% period jitter at 10 uA. The extracted mirror gives 30.3 to 37.5 MHz, against 32.8 to 40.0 MHz for its schematic (mirror_ac with `--schematic`), so the goal is missed. The 2.4 to 2.7 MHz lost in layout is spread over the wiring of several nets. Removing the extracted capacitance of iin, n3 or vb alone gains 0.9 to 1.1, 0.9 to 1.0 or 0.6 MHz, and the 232 fF from vb to vss, the n-well's junction among it, accounts for only 0.5 MHz (`make mirror-nets`, which runs mirror_ac on the extracted mirror with each net's capacitance removed in turn). The period jitter at 10 uA is 0.047 to 0.055% of the period (model bench in the CI run), with the comparator's input noise integrated over the band that the comparator follows. It is an estimate from .noise densities, since ngspice has no periodic noise analysis and its devices are silent in transient. The datasheet gives the treatment of 1/f noise.

The mirror's current gain at 50 uA is plotted below at every corner, for the extracted mirror (solid, mirror_ac in the same CI run) and the schematic (dashed, `signoff sim signoff/lissome_ramp.toml mirror_ac --schematic`). It is generated by `scripts/plot_mirror_gain.py` (`make plots`).

![Mirror current gain at every corner](doc/mirror_gain.png)

The following figures come from runs made before the integrator and the comparator were drawn, with the mirror extracted and the other cells schematic, and were not rerun. Over 20 mismatch samples with Rz in place, full scale spreads by 1.12% sigma at ss_cold (8.55 to 8.97 MHz) and 1.11% at ff_hot (10.87 to 11.38 MHz), mostly through the comparator's input offset (`make spread`). Rz's own mismatch carries at most 4% of that variance. From 0 to 70 C at 1.4 V the frequency at tt rises by 307, 214 and 239 ppm/C at 2, 50 and 100 uA, mostly through the mirror's copy gain (`make drift` and `make drift-causes`). After a step from 100 to 2 uA or back, taken at a comparator trip, the first period is off by -6.9 to -14.0% or +11.2 to +16.4%, carrying the charge of the mirror's gates, and the periods return within 0.2% of the steady one after one period or four to six (conv_step at every corner, `make step`; datasheet, step response). Every block bench, the range crossings (`make crossings`) and the attempts behind each design choice are recorded in `doc/design_note.rst`.

## 3 Use

On a machine with the tools of section 4, the Python packages are installed and the whole test is run by two commands:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the pytest suite of the measurement package, draws the mirror, the integrator and the comparator (`make layout`), compiles the counter's RTL for the co-simulation (`make counter`), and then runs `signoff run` on every configuration in `signoff/`: the converter at every corner with the counter's testbench, flow and co-simulation, and each drawn cell on its own. CI (`.ci/run`) installs what it uses, draws the cells, runs the same command with the block benches at every corner (`make blocks`), the mirror's Ib and well currents (`make mirror-bias`) and the comparator's headroom and well bias (`make comparator-well`) beside it, prints their output, and then prints the pending list. A clean clone takes 22.1 min on 8 cores (commit 62d37a1).

Other targets are listed below.

| Target | Runs |
|--------|------|
| `make sweep` | the typical I-to-f sweep, with its full-scale frequency, nonlinearity and f/I figures |
| `make plot` | the same sweep, then `doc/i_to_f_tt.png` |
| `make plots` | conv_sweep and mirror_ac at every corner, then every plot of this README except the layout |
| `make layout` | `build/gds/CELL.gds` and `doc/CELL_layout.png` of the three drawn cells |
| `make blocks` | the comparator, one-shot and integrator benches and the converter around its reset (conv_reset), each over the five corners at once |
| `make nl-grid` | conv_sweep with the midpoints of its grid added, and the change in the nonlinearity, at every corner (outside CI) |
| `make corners` | every converter and mirror bench at every corner |
| `make crossings` | each block's shortest bench at the range crossings, from `crossings/lissome_ramp_crossings.toml` (outside CI) |
| `make model` | the model bench at every corner, keeping each corner's figures and parameter file in `build/model/` |
| `make linearity` | the model over 2 to 100 uA in 1000 points at every corner, `doc/records/linearity.txt` and `doc/model_residual.png` (outside CI) |
| `make dynamic-range` | the input resolution of a pulse count over gate times of 10 us to 10 ms at every corner, `doc/records/dynamic_range.txt` (outside CI) |
| `make step` | the step response between 2 and 100 uA (conv_step) at every corner, each corner's figures in `build/step/` (outside CI) |
| `make mirror-nets` | mirror_ac on the extracted mirror with each net's capacitance removed in turn, at every corner (outside CI) |
| `make spread` | conv_spread in 20 mismatch samples at ss_cold and ff_hot, with Rz and bypassed in the same samples, and each period term's spread (outside CI) |
| `make drift` | conv_sweep at 0, 27 and 70 C and 1.4 V for the tt, ss and ff processes, and the gain drift in ppm/C (outside CI) |
| `make drift-causes` | the model bench and block benches at tt at 0, 27 and 70 C, and the model's drift split by cause (outside CI) |
| `make counter` | `build/counter/lr_counter.vvp`, the counter's RTL compiled by Icarus for d_cosim |
| `make counter-bench` | the counter's testbench and reset test in Icarus (counter_bench) |
| `make counter-cases` | the model bench at tt, ss_cold and ff_hot, and its parameter files copied into `tests/cases/` for counter_bench |
| `make counter-flow` | the counter through the stock OpenROAD flow, its timing at both Liberty corners and `doc/lr_counter_layout.png` |
| `make cosim` | the transistor converter at 100 uA with the counter's RTL (conv_counter) at every corner, each corner's figures in `build/cosim/` |

## 4 Tools

The project needs the tools below.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off. It simulates every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. |
| ngspice 45 | every simulation |
| Magic and netgen | DRC, extraction and LVS of the drawn cells, run by signoff |
| KLayout | DRC of the drawn cells, run by signoff, and of the routed counter, run by the flow |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the counter's testbench and reset test, and its RTL in ngspice's d_cosim (`ivlng.so`, `libvvp.so` in ngspice's library folder) |
| Yosys with read_slang | the counter's synthesis, run by the flow |
| OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, sky130hd platform | the counter's placement, routing and timing (`flow/lr_counter/`) |
| sky130A PDK under `$PDK_ROOT` | device models and layout rules |
| Python with the klayout module (`$PYTHON_EXE`) | the layout scripts under `layout/` |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the figures package `lissome_ramp`, its tests and the plots (`requirements.txt`) |
| GNU make | the targets above |

## 5 Open items

Every row, cell and fault that is not met or not built yet stands in `signoff/pending`, with its reason, and CI prints that list after the sign-off. No row of the specification stands in it. Two budgets of the plan are missed, neither of them a row of the specification: the comparator delay, 6.96 ns at tt with the comparator drawn, after five circuit attempts, and the effective dead time of 4 ns, 4.70 ns at ss_cold_lowrc after four attempts at Rz. Their analysis is in the design note.

## 6 Files

The repository holds the folders and documents below.

| Path | Contents |
|------|----------|
| `spice/` | one hand-written subcircuit a leaf cell, and the top `lr_converter` |
| `rtl/` | the gated counter `lr_counter` in SystemVerilog |
| `flow/` | the counter's settings and constraints for the stock OpenROAD flow |
| `layout/` | the klayout.db scripts that draw `lr_mirror`, `lr_integrator` and `lr_comparator`, and the shapes they share |
| `bench/` | ngspice testbenches, one a figure group; `bench/model/` holds the model bench's block decks and `bench/counter/` the counter's Icarus testbench and reset test |
| `lissome_ramp/` | the Python package that turns converter waveforms into figures, the model of errors and noise with its bench and records, and the counter's bench and flow drivers |
| `tests/` | pytest suite, its input cases and the planted faults |
| `scripts/` | the plot generators and the counter's layout picture |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the range crossings, run outside CI |
| `doc/datasheet.rst` | the datasheet |
| `doc/records/` | the long records of the model, written by `make linearity` and `make dynamic-range` |
| `doc/design_note.rst` | design note: changes from the published mirror, flatness, layout, well forward bias, dead time, one-shot, comparator, wire loads, crossings, the model, step response, the gated counter, design failures |
| `doc/design_review.rst` | findings of the plan reviews and the benches that cover them |
