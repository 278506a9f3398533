agrquad
=======

agrquad is the four-phase receive clock of a four-lane SerDes on SKY130. It is
an all-digital PLL that multiplies a 100 MHz reference by N = 5 to 8, so its
two-stage ring DCO runs at 500 to 800 MHz and its four quadrature phases let
each lane sample at quarter rate, 2.0 to 3.2 Gb/s. The supply is 1.8 V within
5 %, over -40 to 125 C.

Each ring stage carries a cross-coupled pair whose strength is set by a 10-bit
binary current DAC (fine tuning), and switched cap_mim_m3_1 capacitors on the
four ring nodes select one of 32 coarse bands. A 12-stage flash TDC with a
phase-frequency arbiter measures the reference against the retimed divider
edge, and a PI filter at the reference rate in the SystemVerilog controller
closes the loop.

```
            +-----------+  clk_ref                     +-------------------------------+
 ref_in --->| ref_buffer|----------+------------------->| agrquad_ctrl (SystemVerilog)  |
            +-----------+          |                    |  loop filter, sequencer,      |
                                   v                    |  monitors, standby, registers |
                             +-----------+ tdc_q[11:0]  |                               |
                             |    tdc    |------------->|                               |
                             |           | tdc_sign     |                               |
                             +-----------+------------->|                               |
                                   ^ div_rt   tdc_clr   +-------------------------------+
                                   |                      | band[4:0] fine[9:0] dco_en bias_en
            +---------+      +-----------+                | dac_en n_sel div_rst gate_en gate_clr
            | retimer |<-----|  divider  |<--+            v
            +---------+      +-----------+   |    +-------------+    +-----------+
                 ^ ph0                       +----|  dco_core   |<---| dco_bias  |
                 +--------------------------------|             |    +-----------+
                                                  +-------------+
                                                    | ph0 ph90 ph180 ph270
                                   clock_gate x4 (enable passed ph0 -> ph90 -> ph180 -> ph270)
                                                    |
                                   phase_buffer x4 ---> clk_out[3:0] (20 fF sampler + 20 fF wire each)
```

1 Results
---------

The figures below come from the benches named in the last column, run with
`signoff sim signoff/agrquad.toml BENCH --corner CORNER` on the schematics
(no layout is drawn yet), except the two model figures. The last
`signoff run signoff/agrquad.toml`, in `.ci/run` on a clean clone, gave the
same dco, dco_step and TDC figures to the digits shown, and the loop figures. The corners are tt
(25 C, 1.80 V), ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V). A figure
outside its limit is marked "missed" and is listed in `signoff/pending`.
The loop at tt reached 32.2 ps of wander in a development run of the same
cells with the netlist files in another order, and 60.0 ps here: the loop is
still tracking the DCO's restart transient in the kept cycles, so small
numerical differences move the figure.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 313.8 | 236.4 | 430.7 | dco |
| Band cover, high end (MHz) | at least 800 | 1215.3 | 989.9 | 1515.0 | dco |
| Band overlap (% of fine range) | at least 25 | 67.1 | 54.3 | 77.2 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 42.8 | 49.6 | 49.9 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 43.7 | 47.6 | 47.0 | dco |
| Drift allowance (%) | at least 0 | 5.1 | -8.8, missed | 1.2 | dco |
| DAC carry step (ps) | at most 25 | 14.9 | 13.9 | 17.7 | dco_step |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.5 | 35.7 | 21.2 | loop (block measurement) |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.5 | -10.6 | loop (block measurement) |
| Lock wander, last 20 cycles (ps p-p) | at most 50 | 60.0, missed | 52.4, missed | 43.1 | loop |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 63.1, missed | 54.7, missed | 45.9, missed | loop |
| Model against transistors (%) | at most 20 | 129, missed | 145, missed | 116, missed | loop |
| Closed-loop bandwidth (MHz) | 3 to 6 | 4.3 | | | linear model, alpha 0.17, beta 0.005 |
| Closed-loop peaking (dB) | at most 2 | 1.2 | | | linear model, alpha 0.17, beta 0.005 |

The model figures are the linear
response of `model/loop_model.py`, not the quantised model with noise that
the bandwidth and peaking rows call for.

The closed-loop deck holds 804 MOSFETs (the loop bench's own count
through the hierarchy of `agrquad_analog`). The loop bench at tt took
77 minutes of wall time (4612 s), block measurements included, in that
run on an 8-core machine, beside the other benches of the run. That is over the 30-minute
aim of the plan; the behavioural cells under `bench/behavioural/` are kept
for the two-run split that takes its place.

2 Sign-off
----------

The project needs `signoff`, the sign-off command of this design environment,
installed on the machine (`signoff help` describes it). CI runs
`signoff run signoff/agrquad.toml` whole. Only a last line of SIGNOFF PASS is
signed off. Until every row and part of the specification is built and met,
the run ends in SIGNOFF OPEN, and `signoff/pending` lists each open item with
its reason.

3 Getting started
-----------------

The tools come with the machine: ngspice 45 with XSPICE and d_cosim for
Icarus, Icarus Verilog 13, xschem 3.4, Yosys with read_slang, the SKY130 PDK
under `$PDK_ROOT`, and signoff. The Python packages are in `requirements.txt`
(NumPy, SciPy, pytest, cocotb, Matplotlib), installed by `.ci/run`.

Run the closed loop at the typical corner (netlists and logic are built first):

    make loop

Run the tests:

    make test

`.ci/run` installs what it needs, builds everything, runs `make test`, and runs
signoff on every configuration in `signoff/`.

4 Repository
------------

The repository keeps one folder for each kind of source.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one cell a file, netlisted by `make netlist` |
| `spice/` | `agrquad_analog.spice`, the cells joined with wire loads |
| `rtl/` | SystemVerilog controller `agrquad_ctrl` |
| `bench/` | Bench scripts, measurement code and the behavioural cells |
| `model/` | Quantised phase-domain loop model |
| `signoff/` | Configuration, the specification's limits and the pending list |
| `tests/` | pytest and cocotb tests, cases and planted faults |
| `doc/` | Datasheet, design review and design failure notes |
