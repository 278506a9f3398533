Analog controls decoded from the state register
===============================================

gate_en, dac_en and dco_en came from a combinational decode of the
sequencer's binary state, gated with the divider-domain standby signals, and
the fine code from a multiplexer between the loop's register and the held
code. A state change that flips several bits can pass through another state
for a moment: entry (01101) to sleep (01110) through the lost state (01100),
which enabled the gates from cal_done, and measure to gains through the run
state. A glitch on a gate enable across its latch's closing edge is a runt on
a phase. An RTL simulation cannot show it. On the synthesised netlist of the
landed controller 15 analog output bits were driven by gates: the ten fine
bits by multiplexers, and dco_en, dac_en, div_rst, gate_en and gate_clr.

The sequencer now computes the next value of every register in one
combinational block, and gate_en, dac_en, dco_en and div_rst (which also
drives gate_clr) are flops loaded from the next state, so their timing is
unchanged. The divider-domain path and reset act on these flops through
their asynchronous inputs, and reset still clears gate_en at once. The fine
register takes the held code through an asynchronous load while the
reference is lost. The test test_analog_outputs_come_from_flops synthesises
agrquad_ctrl with Yosys and finds every bit of band, fine, n_sel, dco_en,
dac_en, div_rst, tdc_clr, gate_en and gate_clr on a flip-flop's Q and bias_en
tied high. The same check finds the decoded enable of
tests/cases/decoded_outputs.sv.
