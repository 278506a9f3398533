* ==============================================================================
* ring.spice   Behavioural ring, divider and gates for settling
* ==============================================================================
* Same ports as agrquad_ring, with the fitted values as settle_* parameters
* that bench/loop_settle.py writes for each corner. The band and n_sel pins
* are not read: the DCO table holds the preset band only, and settle_n fixes
* the ratio.

.model settle_in     adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model settle_out    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={settle_edge} t_fall={settle_edge}
.model settle_dff    d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12
.model settle_latch  d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12
+ reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model settle_and    d_and rise_delay=1e-12 fall_delay=1e-12
.model settle_nand   d_nand rise_delay=1e-12 fall_delay=1e-12
.model settle_inv    d_inverter rise_delay=1e-12 fall_delay=1e-12

.subckt agrquad_ring_beh
+ band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_en bias_en dac_en n_sel1 n_sel0 div_rst gate_en gate_clr
+ div_rt gate_st clk_out0 clk_out1 clk_out2 clk_out3
+ VDD VSS

* ------------------------------------------------------------------------------
* Fine code through the DAC lag
* ------------------------------------------------------------------------------
* The code is carried in volts (one code a volt). The DAC leg is off while
* dac_en is low, which leaves the ring at the foot of its fine range.
bcode code VSS V = v(dac_en) < vdd/2 ? 0 :
+ (v(fine9) > vdd/2 ? 512 : 0) + (v(fine8) > vdd/2 ? 256 : 0) + (v(fine7) > vdd/2 ? 128 : 0)
+ + (v(fine6) > vdd/2 ? 64 : 0) + (v(fine5) > vdd/2 ? 32 : 0) + (v(fine4) > vdd/2 ? 16 : 0)
+ + (v(fine3) > vdd/2 ? 8 : 0) + (v(fine2) > vdd/2 ? 4 : 0) + (v(fine1) > vdd/2 ? 2 : 0)
+ + (v(fine0) > vdd/2 ? 1 : 0)

* s_xfer ignores its input at the operating point and starts from int_ic,
* so int_ic carries the code the pins hold there.
alag code lagged lag
.model lag s_xfer gain=1 num_coeff=[1] den_coeff=[{settle_tau} 1] int_ic=[{settle_fine}]
+ denormalized_freq=1

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* A four-times oscillator into a two-flop Johnson counter gives exact
* quadrature, and the counter held in reset is the clamp (ph0 and ph90 low).
* d_osc follows a gradual change of its control as if the change came about
* an eighth of its own period late. At four times the ring frequency that is
* 40 to 70 ps, which lengthens a 1.2 ns lag by about 5 %.
aosc lagged clk4 osc
.model osc d_osc cntl_array=[{settle_c0} {settle_c1} {settle_c2} {settle_c3} {settle_c4}]
+ freq_array=[{4*settle_f0} {4*settle_f1} {4*settle_f2} {4*settle_f3} {4*settle_f4}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12

aen [dco_en bias_en] [den dbias] settle_in
arun [den dbias] clamp settle_nand
aq0 ph270 clk4 null clamp ph0 ph180 settle_dff
aq1 ph0 clk4 null clamp ph90 ph270 settle_dff

* ------------------------------------------------------------------------------
* Divider and retimer on ph0
* ------------------------------------------------------------------------------
* div_rst is taken while ph0 is low, so holding the divider cuts no clock pulse.
* As in the divider cell, div_rt first rises on the (N+1)th ph0 edge after the
* release. d_fdiv has no reset, so its count starts from the operating point
* one edge into the high part of a cycle, and div passes on only from its
* first fall after the release.
arst [div_rst] [drst] settle_in
ahold drst ph180 null null held released settle_latch
adclk [ph0 released] divclk settle_and
adiv divclk div divide
.model divide d_fdiv div_factor={settle_n} high_cycles={settle_high} i_count=1
+ rise_delay=10e-12 fall_delay=10e-12
adivn div divn settle_inv
aarm released divn null drst armed armedn settle_dff
apass [div armed] counted settle_and

* d_dff adds its rise delay to clk_delay, and div_rt crosses vdd/2 half a
* ramp after the bridge starts, so both come off the latency.
art counted ph0 null null rt rtn retime
.model retime d_dff clk_delay={settle_latency - settle_edge/2 - 1e-12} set_delay=1e-12
+ reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
aord [rt] [div_rt] settle_out

* ------------------------------------------------------------------------------
* Clock gates, enable passed ph0 -> ph90 -> ph180 -> ph270
* ------------------------------------------------------------------------------
agate [gate_en gate_clr] [den0 dclr] settle_in
ai0 ph0   n0 settle_inv
ai1 ph90  n1 settle_inv
ai2 ph180 n2 settle_inv
ai3 ph270 n3 settle_inv
al0 den0 n0 null dclr en1 en1n settle_latch
al1 en1  n1 null dclr en2 en2n settle_latch
al2 en2  n2 null dclr en3 en3n settle_latch
al3 en3  n3 null dclr st  stn  settle_latch
ag0 [ph0   en1] g0 settle_and
ag1 [ph90  en2] g1 settle_and
ag2 [ph180 en3] g2 settle_and
ag3 [ph270 st]  g3 settle_and

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------
ab0 g0 b0 buffer
ab1 g1 b1 buffer
ab2 g2 b2 buffer
ab3 g3 b3 buffer
.model buffer d_buffer rise_delay={settle_buffer} fall_delay={settle_buffer}
aoclk [b0 b1 b2 b3 st] [clk_out0 clk_out1 clk_out2 clk_out3 gate_st] settle_out

.ends agrquad_ring_beh
