* ==============================================================================
* agrquad_analog.spice   Analog blocks of agrquad joined with wire loads
* ==============================================================================
* Leaf cells come from the xschem netlists. Wire loads are estimates from the
* floorplan: 0.15 fF/um on metal 2 and 3, phase routes matched in length.

.subckt agrquad_analog ref_in
+ band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_en bias_en dac_en n_sel1 n_sel0 div_rst tdc_clr gate_en gate_clr
+ clk_ref div_rt
+ tdc_q11 tdc_q10 tdc_q9 tdc_q8 tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ tdc_sign gate_st
+ clk_out0 clk_out1 clk_out2 clk_out3
+ VDD VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
xref ref_in clk_ref VDD VSS ref_buffer
* 60 um to the TDC and the logic clock root, plus the root buffer's input
cw_ref clk_ref VSS 9f
cl_ref clk_ref VSS 4f

* ------------------------------------------------------------------------------
* Ring and the loads it drives
* ------------------------------------------------------------------------------
xring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_en bias_en dac_en n_sel1 n_sel0 div_rst gate_en gate_clr
+ div_rt gate_st clk_out0 clk_out1 clk_out2 clk_out3 VDD VSS agrquad_ring

* ------------------------------------------------------------------------------
* Time-to-digital converter
* ------------------------------------------------------------------------------
xtdc clk_ref div_rt tdc_clr
+ tdc_q11 tdc_q10 tdc_q9 tdc_q8 tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ tdc_sign VDD VSS tdc

* Each output into one flop input of the logic, 30 um away
cl_q11 tdc_q11 VSS 6f
cl_q10 tdc_q10 VSS 6f
cl_q9  tdc_q9  VSS 6f
cl_q8  tdc_q8  VSS 6f
cl_q7  tdc_q7  VSS 6f
cl_q6  tdc_q6  VSS 6f
cl_q5  tdc_q5  VSS 6f
cl_q4  tdc_q4  VSS 6f
cl_q3  tdc_q3  VSS 6f
cl_q2  tdc_q2  VSS 6f
cl_q1  tdc_q1  VSS 6f
cl_q0  tdc_q0  VSS 6f
cl_sign tdc_sign VSS 6f

.ends agrquad_analog


* ------------------------------------------------------------------------------
* Ring with every load it drives, up to div_rt and clk_out
* ------------------------------------------------------------------------------
* The DCO benches simulate this level alone, since the TDC does not load the
* ring. The retimer's output wire and the logic's input on div_rt stay here.

.subckt agrquad_ring
+ band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_en bias_en dac_en n_sel1 n_sel0 div_rst gate_en gate_clr
+ div_rt gate_st clk_out0 clk_out1 clk_out2 clk_out3
+ VDD VSS

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
xbias bias_en dac_en vbn vbp VDD VSS dco_bias
* dac_en runs 30 um on to dco_core's base switches
cw_dac_en dac_en VSS 5f
cw_vbn vbn VSS 5f
cw_vbp vbp VSS 5f

xdco dco_en dac_en band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vbn vbp ph0 ph90 ph180 ph270 VDD VSS dco_core

* Four matched 25 um phase routes
cw_ph0   ph0   VSS 4f
cw_ph90  ph90  VSS 4f
cw_ph180 ph180 VSS 4f
cw_ph270 ph270 VSS 4f

* ------------------------------------------------------------------------------
* Divider and retimer on ph0, dummies on the other phases
* ------------------------------------------------------------------------------
xdiv ph0 n_sel1 n_sel0 div_rst div VDD VSS divider
cw_div div VSS 2f
xrt div ph0 div_rt VDD VSS retimer
* 80 um back to the TDC and the logic
cw_divrt div_rt VSS 12f
cl_divrt div_rt VSS 4f

xdum90  ph90  VDD VSS phase_dummy
xdum180 ph180 VDD VSS phase_dummy
xdum270 ph270 VDD VSS phase_dummy

* ------------------------------------------------------------------------------
* Clock gates, enable passed ph0 -> ph90 -> ph180 -> ph270
* ------------------------------------------------------------------------------
xg0 ph0   gate_en  gate_clr en1     gclk0 VDD VSS clock_gate
xg1 ph90  en1      gate_clr en2     gclk1 VDD VSS clock_gate
xg2 ph180 en2      gate_clr en3     gclk2 VDD VSS clock_gate
xg3 ph270 en3      gate_clr gate_st gclk3 VDD VSS clock_gate
cw_en1 en1 VSS 2f
cw_en2 en2 VSS 2f
cw_en3 en3 VSS 2f
cl_gst gate_st VSS 6f

* ------------------------------------------------------------------------------
* Phase buffers into the lanes
* ------------------------------------------------------------------------------
xpb0 gclk0 clk_out0 VDD VSS phase_buffer
xpb1 gclk1 clk_out1 VDD VSS phase_buffer
xpb2 gclk2 clk_out2 VDD VSS phase_buffer
xpb3 gclk3 clk_out3 VDD VSS phase_buffer

* 20 fF of wire and one lane sampler on each output
cw_out0 clk_out0 VSS 20f
cw_out1 clk_out1 VSS 20f
cw_out2 clk_out2 VSS 20f
cw_out3 clk_out3 VSS 20f
xs0 clk_out0 VDD VSS sampler_load
xs1 clk_out1 VDD VSS sampler_load
xs2 clk_out2 VDD VSS sampler_load
xs3 clk_out3 VDD VSS sampler_load

.ends agrquad_ring
