* ==============================================================================
* cells.spice   Behavioural stand-ins for the analog cells
* ==============================================================================
* Same ports as the transistor cells, so a loop deck swaps any of them by
* including this file in place of the cell's netlist. XSPICE digital models
* carry the timing; every port crosses a bridge at the cell boundary.
* Parameters, set by the deck from the block benches of the corner:
*   beh_f_lo beh_f_hi   DCO frequency at fine 0 and fine 1023 in the preset band
*   beh_lsb             TDC step
*   beh_n               divide ratio
*   beh_tq              retimer clock to output

.model beh_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model beh_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.model beh_dff  d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model beh_inv  d_inverter rise_delay=1e-12 fall_delay=1e-12
.model beh_and  d_and rise_delay=1e-12 fall_delay=1e-12
.model beh_latch d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12

* ------------------------------------------------------------------------------
* Reference buffer
* ------------------------------------------------------------------------------
.subckt ref_buffer ref_in ref_out VDD VSS
aa [ref_in] [d] beh_in
ab d dd delay
.model delay d_buffer rise_delay=150p fall_delay=150p
ac [dd] [ref_out] beh_out
.ends ref_buffer

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
.subckt dco_bias en en_dac vbn vbp VDD VSS
rn vbn VSS 100k
rp vbp VDD 100k
.ends dco_bias

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* A four-times oscillator into a two-flop Johnson counter gives exact quadrature.
* d_osc runs through the clamp, so its control is held at code 512 while en is
* low. The first edge after a release then comes at the same time at any code,
* as it does on a ring that starts from its clamp.
.subckt dco_core en en_dac band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vbn vbp ph0 ph90 ph180 ph270 VDD VSS
bcode code VSS V = v(en) < vdd/2 ? 512 :
+ (v(fine9) > vdd/2 ? 512 : 0) + (v(fine8) > vdd/2 ? 256 : 0)
+ + (v(fine7) > vdd/2 ? 128 : 0) + (v(fine6) > vdd/2 ? 64 : 0) + (v(fine5) > vdd/2 ? 32 : 0)
+ + (v(fine4) > vdd/2 ? 16 : 0) + (v(fine3) > vdd/2 ? 8 : 0) + (v(fine2) > vdd/2 ? 4 : 0)
+ + (v(fine1) > vdd/2 ? 2 : 0) + (v(fine0) > vdd/2 ? 1 : 0)
aosc code clk4 osc
.model osc d_osc cntl_array=[0 1023] freq_array=[{4*beh_f_lo} {4*beh_f_hi}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12
aen [en] [den] beh_in
aclamp den clamp beh_inv
aq0 q1n clk4 null clamp q0 q0n beh_dff
aq1 q0 clk4 null clamp q1 q1n beh_dff
aout [q0 q1 q0n q1n] [ph0 ph90 ph180 ph270] beh_out
.ends dco_core

* ------------------------------------------------------------------------------
* Divider and retimer
* ------------------------------------------------------------------------------
* rst is taken while clk is low. As in the divider cell, the divided clock
* first rises on the Nth clk edge after the release, so the retimer passes it
* on the (N+1)th. d_fdiv has no reset, so its count starts from the operating
* point one edge into the high part of a cycle, and ddiv passes on only from
* its first fall after the release.
.subckt divider clk n_sel1 n_sel0 rst div VDD VSS
aa [clk rst] [dclk drst] beh_in
aclkn dclk dclkn beh_inv
ahold drst dclkn null null held released beh_latch
agate [dclk released] cclk beh_and
ad cclk ddiv fdiv
.model fdiv d_fdiv div_factor={beh_n} high_cycles=2 i_count=1 rise_delay=100p fall_delay=100p
adivn ddiv ddivn beh_inv
aarm released ddivn null drst armed armedn beh_dff
apass [ddiv armed] dout beh_and
ab [dout] [div] beh_out
.ends divider

.subckt retimer d clk q VDD VSS
aa [d clk] [dd dclk] beh_in
af dd dclk null null dq dqn rt
.model rt d_dff clk_delay={beh_tq} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
ab [dq] [q] beh_out
.ends retimer

* ------------------------------------------------------------------------------
* Time-to-digital converter
* ------------------------------------------------------------------------------
* Tap k is the reference delayed by k+1 steps, sampled on the divider edge
* delayed by 6 steps, so the code steps from 5 to 6 at zero edge offset.
.subckt tdc ref div clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign VDD VSS
aa [ref div clr] [dref ddiv dclr] beh_in
.model step d_buffer rise_delay={beh_lsb} fall_delay={beh_lsb}
.model centre d_buffer rise_delay={6*beh_lsb} fall_delay={6*beh_lsb}
as ddiv dsample centre
a0  dref t0  step
a1  t0  t1  step
a2  t1  t2  step
a3  t2  t3  step
a4  t3  t4  step
a5  t4  t5  step
a6  t5  t6  step
a7  t6  t7  step
a8  t7  t8  step
a9  t8  t9  step
a10 t9  t10 step
a11 t10 t11 step
af0  t0  dsample null null c0  n0  beh_dff
af1  t1  dsample null null c1  n1  beh_dff
af2  t2  dsample null null c2  n2  beh_dff
af3  t3  dsample null null c3  n3  beh_dff
af4  t4  dsample null null c4  n4  beh_dff
af5  t5  dsample null null c5  n5  beh_dff
af6  t6  dsample null null c6  n6  beh_dff
af7  t7  dsample null null c7  n7  beh_dff
af8  t8  dsample null null c8  n8  beh_dff
af9  t9  dsample null null c9  n9  beh_dff
af10 t10 dsample null null c10 n10 beh_dff
af11 t11 dsample null null c11 n11 beh_dff
* Sign: a phase-frequency detector whose up state is sampled by the divider edge,
* cleared while clr is high so that no edge from before a restart is paired.
.model delay_rst d_buffer rise_delay=50p fall_delay=50p
aone one_hi pullup
.model pullup d_pullup
aup one_hi dref null pfd_rst up upn beh_dff
adn one_hi ddiv null pfd_rst dn dnn beh_dff
aboth [up dn] both beh_and
arst both both_late delay_rst
aclr [both_late dclr] pfd_rst beh_or
.model beh_or d_or rise_delay=1e-12 fall_delay=1e-12
asg up ddiv null null dsign nsign beh_dff
ab [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dsign] [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign] beh_out
.ends tdc

* ------------------------------------------------------------------------------
* Clock gate and output path
* ------------------------------------------------------------------------------
.subckt clock_gate clk en clr en_next gclk VDD VSS
aa [clk en clr] [dclk den dclr] beh_in
ai dclk nclk beh_inv
al den nclk null dclr held heldn beh_latch
ag [dclk held] dg beh_and
ab [held dg] [en_next gclk] beh_out
.ends clock_gate

.subckt phase_buffer in out VDD VSS
aa [in] [d] beh_in
ad d dd delay
.model delay d_buffer rise_delay=80p fall_delay=80p
ab [dd] [out] beh_out
.ends phase_buffer

.subckt phase_dummy in VDD VSS
c1 in VSS 5f
.ends phase_dummy

.subckt sampler_load in VDD VSS
c1 in VSS 20f
.ends sampler_load
