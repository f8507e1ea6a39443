* Accumulator on Icarus through d_cosim, from ref_clk to the ovf net of the counter
* The including deck sets .param vdd, frac_f and frac_m (0 <= F < M <= 63), and PDK_ROOT must be set.
* The bench runner replaces @VVP@ with the absolute path of build/cosim/accumulator.vvp, because a d_cosim
* model parameter can't read an environment variable.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.func word_bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* static word and controls
Vaccumulator_rst_n accumulator_rst_n vss PWL(0 0 3n 0 3.1n {vdd})
Vaccumulator_enable accumulator_enable vss {vdd}
Vaccumulator_f5 accumulator_f5 vss {vdd * word_bit(frac_f, 5)}
Vaccumulator_f4 accumulator_f4 vss {vdd * word_bit(frac_f, 4)}
Vaccumulator_f3 accumulator_f3 vss {vdd * word_bit(frac_f, 3)}
Vaccumulator_f2 accumulator_f2 vss {vdd * word_bit(frac_f, 2)}
Vaccumulator_f1 accumulator_f1 vss {vdd * word_bit(frac_f, 1)}
Vaccumulator_f0 accumulator_f0 vss {vdd * word_bit(frac_f, 0)}
Vaccumulator_m5 accumulator_m5 vss {vdd * word_bit(frac_m, 5)}
Vaccumulator_m4 accumulator_m4 vss {vdd * word_bit(frac_m, 4)}
Vaccumulator_m3 accumulator_m3 vss {vdd * word_bit(frac_m, 3)}
Vaccumulator_m2 accumulator_m2 vss {vdd * word_bit(frac_m, 2)}
Vaccumulator_m1 accumulator_m1 vss {vdd * word_bit(frac_m, 1)}
Vaccumulator_m0 accumulator_m0 vss {vdd * word_bit(frac_m, 0)}

* into the digital domain
* The clock bridge's 100 ps stands for the logic's clock buffer, and 3 fF for its input pin and wire.
Caccumulator_clock_pin ref_clk vss 3f
Aaccumulator_clock [%vd(ref_clk vss)] [accumulator_ref_clk_d] accumulator_clock_in
.model accumulator_clock_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p

Aaccumulator_levels [%vd(accumulator_rst_n vss) %vd(accumulator_enable vss)
+ %vd(accumulator_f5 vss) %vd(accumulator_f4 vss) %vd(accumulator_f3 vss)
+ %vd(accumulator_f2 vss) %vd(accumulator_f1 vss) %vd(accumulator_f0 vss)
+ %vd(accumulator_m5 vss) %vd(accumulator_m4 vss) %vd(accumulator_m3 vss)
+ %vd(accumulator_m2 vss) %vd(accumulator_m1 vss) %vd(accumulator_m0 vss)]
+ [accumulator_rst_n_d accumulator_enable_d
+ accumulator_f5_d accumulator_f4_d accumulator_f3_d accumulator_f2_d accumulator_f1_d accumulator_f0_d
+ accumulator_m5_d accumulator_m4_d accumulator_m3_d accumulator_m2_d accumulator_m1_d accumulator_m0_d]
+ accumulator_level_in
.model accumulator_level_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p

* accumulator
* The input list runs from the top bit of the wrapper's vector down. With half of the 100 ps output ramp
* after it, the 300 ps delay comes close to the clock-to-Q of sky130_fd_sc_hd__dfrtn_1 in the kit's typical
* Liberty (0.30 ns falling, 0.36 ns rising at 3 fF).
Aaccumulator_logic [accumulator_ref_clk_d accumulator_rst_n_d accumulator_enable_d
+ accumulator_f5_d accumulator_f4_d accumulator_f3_d accumulator_f2_d accumulator_f1_d accumulator_f0_d
+ accumulator_m5_d accumulator_m4_d accumulator_m3_d accumulator_m2_d accumulator_m1_d accumulator_m0_d]
+ [accumulator_ovf_d] accumulator_logic
.model accumulator_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=300p

* back to the analog domain
Aaccumulator_out [accumulator_ovf_d] [accumulator_ovf_drive] accumulator_out
.model accumulator_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

Xaccumulator_buffer accumulator_ovf_drive vss vss vdd vdd ovf sky130_fd_sc_hd__buf_2
Caccumulator_wire accumulator_ovf_drive vss 2f
