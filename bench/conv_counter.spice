* conv_counter.spice    converter and gated counter in co-simulation
* ----------------------------------------------------------------------------
* conv_counter.spice    converter and gated counter in co-simulation
* ----------------------------------------------------------------------------
.include bench/conv_fixture.spice
vdd vdd 0 {vdd}

* ramp preset under the comparator's lower threshold
.ic v(xconv.ramp)=0.3

* ----------------------------------------------------------------------------
* Counter inputs
* ----------------------------------------------------------------------------
* 50 MHz clock, 150 ps edges
vclk    clk     0  pulse(0 {vdd} 5n 150p 150p 9.85n 20n)

* reset released at 400 ns, between two clock edges
vrst    rst_n   0  pwl(0 0 400n 0 400.15n {vdd})

* gate_log2 = 7
vgate4  gate4   0  0
vgate3  gate3   0  0
vgate2  gate2   0  {vdd}
vgate1  gate1   0  {vdd}
vgate0  gate0   0  {vdd}

* ----------------------------------------------------------------------------
* Bridges and RTL
* ----------------------------------------------------------------------------
* The bridges default to 1 ns of delay. Both clk and fout get the same 10 ps,
* so their order at the counter is that of their half-supply crossings.
ain     [clk rst_n fout gate4 gate3 gate2 gate1 gate0]
+       [clk_d rst_n_d fout_d gate4_d gate3_d gate2_d gate1_d gate0_d]  to_logic
.model to_logic adc_bridge (in_low={0.5 * vdd} in_high={0.5 * vdd}
+                           rise_delay=10p fall_delay=10p)

* The vectors follow lr_counter's port order, each port's bits most
* significant first, which is how ivlng assigns them.
acounter [clk_d rst_n_d fout_d gate4_d gate3_d gate2_d gate1_d gate0_d]
+        [code19_d code18_d code17_d code16_d code15_d code14_d code13_d
+         code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d
+         code4_d code3_d code2_d code1_d code0_d valid_d]  lr_counter
* d_cosim keeps an output delay over the 0.1 ns maximum step. With 10 ps it
* cut steps short on each output change, and Icarus then reported a time
* reversal, which voids the run. Nothing analog loads the outputs.
.model lr_counter d_cosim (simulation="ivlng" delay=1n
+                          sim_args=["$ROOT/build/counter/lr_counter.vvp"])

* an unknown bit is driven to mid-rail
aout    [code19_d code18_d code17_d code16_d code15_d code14_d code13_d
+        code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d
+        code4_d code3_d code2_d code1_d code0_d valid_d]
+       [code19 code18 code17 code16 code15 code14 code13
+        code12 code11 code10 code9 code8 code7 code6 code5
+        code4 code3 code2 code1 code0 valid]  to_analog
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={0.5 * vdd}
+                            t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Two gates of 2.56 us after the internal reset release at 425 ns
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout vdd clk rst_n valid
+    code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+    code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
alter iin dc = 100u
tran 0.05n 5.6u 0 0.1n
rusage time

let supply = v(vdd)
wrdata counter.dat fout supply clk rst_n valid
+    code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+    code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
.endc
.end
