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

The figures below come from `signoff run signoff/agrquad.toml` in `.ci/run`
on a clean clone with an empty HOME, on the schematics (no layout is drawn
yet), except the two model figures. The corners are tt (27 C, 1.80 V),
ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V). A figure outside its
limit is marked "missed" and is listed in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 277.4 | 207.8 | 372.3 | dco |
| Band cover, high end (MHz) | at least 800, 880 at ss_hot | 1134.5 | 902.3 | 1443.6 | dco |
| Band overlap (% of fine range) | at least 25 | 83.9 | 80.4 | 85.5 | dco |
| Fine range (% of frequency) | | 50.1 | 41.4 | 63.8 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 44.6 | 43.4 | 37.2 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 39.9 | 49.2 | 43.6 | dco |
| Drift at fixed codes (%) | | 6.0 | 10.1 | 6.6 | dco |
| Drift allowance (%) | at least 0 | 29.4 | 12.3 | 42.0 | dco |
| Restart error 50 ns after a long clamp (%) | at most 0.01 | 0.0012 | 0.0009 | 0.0023 | dco |
| Frequency step when the gates open (%) | at most 0.05 | 0.0016 | 0.0016 | 0.0014 | dco |
| DAC carry step (ps) | at most 25 | 16.7 | 17.7 | 24.0 | dco_step |
| DCO settling after a 64-code step (ns, to 5 %) | | 4.2 | 5.0 | 2.9 | dco_step |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.6 | 35.7 | 21.2 | tdc |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.9 | -10.6 | tdc |
| Lock wander, 20 judged cycles (ps p-p) | at most 50 | 1.9 | 19.5 | 28.5 | loop, hold run |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 4.3 | 21.6 | 28.8 | loop, hold run |
| Model against transistors (%) | at most 20 | 70.9, missed | 19.3 | 13.3 | loop, step run |
| Loop closure off the threshold (TDC steps) | at most 1 | 0.32 | 0.00 | 0.17 | loop, hold and step runs |
| Miscounted divider cycles, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, hold and step runs |
| Corrections judged for sign | at least 1 | 11 | 6 | 6 | loop, hold and step runs |
| Settling cycles over the model's | at most 2 | 0 | 1 | 0 | loop, settling run |
| Settling run wander, last 20 cycles (ps p-p) | at most 50 | 15.1 | 14.6 | 21.4 | loop, settling run |
| Behavioural ring against the step run (%) | at most 20 | 12.4 | 23.9, missed | 8.5 | loop, settling and step runs |
| Closed-loop bandwidth (MHz) | 3 to 6 | 4.3 | | | linear model, alpha 0.17, beta 0.005 |
| Closed-loop peaking (dB) | at most 2 | 1.2 | | | linear model, alpha 0.17, beta 0.005 |

The model figures are the linear response of `model/loop_model.py`, not the
quantised model with noise that the bandwidth and peaking rows call for.

The same run holds the DCO rows at two crossings of the ranges that no
sign-off corner holds. The ss crossing is process ss with high resistance
and capacitance at -40 C and 1.71 V, and the ff crossing is process ff with
low resistance and capacitance at 125 C and 1.71 V.

| Figure | Limit | ss crossing | ff crossing |
|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 205.4 | 448.3 |
| Band cover, high end (MHz) | at least 800 | 886.0 | 1298.4 |
| Band overlap (% of fine range) | at least 25 | 79.7 | 82.2 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 41.7 | 20.7 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 43.4 | 40.8 |
| Drift allowance (%) | at least 0 | 10.4 | 10.9 |

The bench CPU time of the same run is given below, bench and simulators
together, as each bench prints it, and the CPU minutes of each loop run. The
whole `.ci/run` took 61 minutes of wall time on 8 cores.

| Bench | tt | ss_hot | ff_cold | ss crossing | ff crossing |
|---|---|---|---|---|---|
| dco (CPU minutes) | 14.1 | 12.4 | 22.0 | 13.6 | 13.5 |
| dco_step (CPU minutes) | 12.7 | 11.2 | 14.9 | | |
| tdc (CPU minutes) | 1.0 | 0.9 | 1.0 | | |
| loop (CPU minutes) | 89.4 | 86.7 | 93.6 | | |
| loop pre-run (CPU minutes) | 6.8 | 6.6 | 7.4 | | |
| loop hold run (CPU minutes) | 29.3 | 28.7 | 30.5 | | |
| loop step run (CPU minutes) | 29.7 | 28.4 | 30.3 | | |
| loop settling run (CPU minutes) | 14.0 | 14.7 | 13.9 | | |

The loop bench's three runs run side by side, one ngspice thread each, after
its block measurements and its pre-run. At tt the hold and step runs used 29.3 and 29.7 CPU minutes, at ff_cold 30.5 and 30.3, over the 30 a run; that item is listed in `signoff/pending`, as is the 61 minutes of the whole run against 45. The dco bench runs
on `agrquad_ring`, the ring with every load it drives, without the TDC, and
still takes more than the 5 CPU minutes a corner of the plan after three
attempts (doc/failures/dco_bench_cpu.rst). That item is listed in
`signoff/pending`. The closed-loop deck holds 894 MOSFETs (the loop bench's
own count through the hierarchy of `agrquad_analog`).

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
