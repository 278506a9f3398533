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
on a clean clone of 1b57dbf with an empty HOME, on the schematics (no
layout is drawn yet), except the two model figures. The corners are tt
(27 C, 1.80 V), ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V). A figure
outside its limit is marked "missed" and is listed in `signoff/pending`.
The verdicts were SIGNOFF OPEN for both configurations (42 of 56 items of
agrquad, 10 of 11 of crossings), with every item that failed on the pending
list. Clean-clone runs of fea97f1, 489d614 and 125999d, the last the final
code with only this README change after it, gave every figure to the digit
in 29.7, 30.5 and 28.8 minutes.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 273.5 | 205.5 | 365.7 | dco |
| Band cover, high end (MHz) | at least 800, 880 at ss_hot | 1110.0 | 884.3 | 1407.8 | dco |
| Band overlap (% of fine range) | at least 25 | 84.2 | 81.1 | 85.7 | dco |
| Fine range (% of frequency) | | 51.7 | 42.6 | 65.8 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 44.5 | 39.3 | 39.7 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 44.8 | 39.8 | 44.9 | dco |
| Band step (%) | | 8.4 | 8.6 | 8.4 | dco |
| Drift at fixed codes (%) | | 5.1 | 9.5 | 7.0 | dco |
| Supply pushing at the 800 MHz lock code, -40 C (% per 100 mV) | | 2.83 | 5.28 | 1.19 | dco |
| Drift allowance (%) | at least 0 | 33.0 | 15.0 | 43.2 | dco |
| Restart error 50 ns after a long clamp (%) | at most 0.01 | 0.0011 | 0.0011 | 0.0021 | dco |
| Frequency step when the gates open (%) | at most 0.05 | 0.0004 | 0.0013 | 0.0153 | dco |
| DAC carry step (ps) | at most 25 | 14.1 | 14.0 | 20.2 | dco_step |
| DAC DNL at the binary carries (LSB) | at most 1 | 0.54 | 0.78 | 0.72 | dco_step |
| DCO settling after a 64-code step (ns, to 5 %) | | 4.2 | 5.6 | 3.8 | loop, lag run |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.6 | 35.7 | 21.2 | tdc |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.9 | -10.6 | tdc |
| Phase spacing error without mismatch (deg) | at most 4 | 0.13 | 0.07 | 0.05 | quadrature |
| Phase spacing error over 30 mismatch samples (deg) | at most 4 | 4.47, missed | | | quadrature |
| Duty cycle, worst phase (%) | 50 +/- 2, stretch | 52.2 | 53.1 | 52.4 | quadrature |
| Lock wander, 20 judged cycles (ps p-p) | at most 50 | 10.1 | 20.6 | 28.7 | loop, hold run |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 12.2 | 22.4 | 30.1 | loop, hold run |
| Model against transistors (%) | at most 20 | 4.8 | 8.2 | 12.9 | loop, step run |
| Loop closure off the threshold (TDC steps) | at most 1 | 0.03 | 0.09 | 0.23 | loop, hold and step runs |
| Miscounted divider cycles, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, hold and step runs |
| Corrections judged for sign | at least 1 | 5 | 4 | 6 | loop, hold and step runs |
| Settling cycles over the model's | at most 2 | 0 | 1 | 0 | loop, settling run |
| Settling run wander, last 20 cycles (ps p-p) | at most 50 | 18.5 | 12.3 | 21.2 | loop, settling run |
| Behavioural ring against the step run (%) | at most 20 | 5.8 | 14.8 | 7.3 | loop, settling and step runs |
| Closed-loop bandwidth (MHz) | 3 to 6 | 4.3 | | | linear model, alpha 0.17, beta 0.005 |
| Closed-loop peaking (dB) | at most 2 | 1.2 | | | linear model, alpha 0.17, beta 0.005 |

The model figures are the linear response of `model/loop_model.py`, not the
quantised model with noise that the bandwidth and peaking rows call for.

The quadrature bench runs `agrquad_analog` without its TDC at the corner's
own 800 MHz code with the divider at N = 8, the gates open and each output
into its 20 fF of wire and its lane sampler, and judges 16 ring cycles. At tt
it runs 30 fixed-seed mismatch samples. Each sample probes its ring at the
corner's typed-in code and moves the fine code once on the nominal gain, in
one ngspice session with its judged run, since runs in sessions of their own
drew other mismatch (doc/failures/clk_quadrature_bench_code.rst). Two samples miss the spacing row, at 4.12 and 4.47 degrees.
The first inverter of each clock gate, which sees the ring's slow edge, is
as large as the 880 MHz top band at ss_hot allows, and the ring's own nodes
reach 2.98 degrees over the same samples
(doc/failures/clk_quadrature_mismatch.rst). The duty stretch row is printed
and missed by up to 1.1 %.

The same run holds the DCO rows at two crossings of the ranges that no
sign-off corner holds. The ss crossing is process ss with high resistance
and capacitance at -40 C and 1.71 V, and the ff crossing is process ff with
low resistance and capacitance at 125 C and 1.71 V.

| Figure | Limit | ss crossing | ff crossing |
|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 203.0 | 440.8 |
| Band cover, high end (MHz) | at least 800 | 872.5 | 1268.1 |
| Band overlap (% of fine range) | at least 25 | 80.6 | 82.5 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 45.8 | 24.0 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 34.4 | 42.8 |
| Drift allowance (%) | at least 0 | 13.0 | 12.0 |
| Supply pushing (% per 100 mV) | | 5.55 | 1.01 |

The crossings of passives against transistors have their own configuration,
`signoff/crossings.toml` (run by `make crossings`), with the dco and tdc
benches at ss devices with low resistance and capacitance and at ff devices
with high resistance and capacitance. Its figures come from the same
`.ci/run`. The drift allowance at ss with low resistance and capacitance,
125 C, is missed (doc/failures/dco_drift_ss_low_rc.rst).

| Figure | Limit | ss, low RC, -40 C, 1.71 V | ss, low RC, 125 C, 1.71 V | ff, high RC, 27 C, 1.80 V | ff, high RC, -40 C, 1.89 V |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 407.7 | 421.2 | 151.6 | 124.8 |
| Band cover, high end (MHz) | at least 800 | 992.9 | 988.9 | 1154.8 | 1187.5 |
| Band overlap (% of fine range) | at least 25 | 79.0 | 77.0 | 86.7 | 88.1 |
| Fine range (% of frequency) | | 26.2 | 25.2 | 93.3 | 122.5 |
| Band step (%) | | 5.4 | 5.7 | 12.2 | 14.0 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 40.7 | 44.5 | 44.1 | 41.4 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 38.9 | 42.2 | 45.0 | 39.7 |
| Drift at fixed codes (%) | | 10.1 | 10.5 | 10.3 | 9.9 |
| Supply pushing (% per 100 mV) | | 5.61 | 5.83 | 0.77 | 0.13 |
| Drift allowance (%) | at least 0 | 0.61 | -1.55, missed | 60.6 | 88.7 |
| TDC step (ps) | at most 45 | 33.75 | 35.67 | 23.61 | 21.21 |
| TDC threshold offset (ps) | -25 to 25 | -16.4 | 3.9 | -10.9 | -10.6 |

The bench CPU time of the same run is given below, bench and simulators
together, as each bench prints it. Both configurations run side by side, and
the whole `.ci/run` took 29.5 minutes of wall time and 216 CPU minutes on 8
cores of this machine. Outside CI, with cores to spare, this machine took
3.9 CPU minutes for the dco bench at ss_hot, against 1.03 on the machine of
the previous clean-clone run, and an earlier machine of the same kind was
about 16 times slower than that one. The loop bench sets the wall time. The
quadrature bench used 45 CPU minutes over its 33 runs (52 to 159 seconds a
run), against the plan's one minute a run.

| Bench | tt | ss_hot | ff_cold | ss crossing | ff crossing |
|---|---|---|---|---|---|
| dco (CPU minutes) | 7.9 | 6.8 | 10.9 | 7.1 | 5.1 |
| dco_step (CPU minutes) | 3.6 | 3.0 | 4.5 | | |
| tdc (CPU minutes) | 0.35 | 0.30 | 0.30 | | |
| quadrature, nominal run (CPU minutes) | 1.3 | 1.3 | 2.7 | | |
| loop (CPU minutes) | 27.0 | 22.6 | 31.1 | | |
| loop pre-run (CPU minutes) | 1.7 | 1.4 | 1.9 | | |
| loop hold run (CPU minutes) | 10.4 | 8.4 | 11.7 | | |
| loop step run (CPU minutes) | 9.4 | 7.9 | 11.5 | | |
| loop settling run (CPU minutes) | 2.8 | 2.7 | 2.8 | | |

| Bench, crossings configuration | ss, low RC, -40 C | ss, low RC, 125 C | ff, high RC, 27 C | ff, high RC, -40 C |
|---|---|---|---|---|
| dco (CPU minutes) | 9.2 | 6.6 | 7.1 | 12.3 |
| tdc (CPU minutes) | 0.30 | 0.33 | 0.32 | 0.40 |

The loop bench's three runs run side by side, one ngspice thread each, after
its block measurements and its pre-run. The transistor runs take 100 time
steps a DCO cycle, which moved the ring by 52 ppm against 200. The 64-code
step up and back runs once a corner, as the loop bench's lag run, which gives
the ring's time constant to the model and the DCO settling to the table. The
DCO benches run at a lower priority than the loop bench, whose pre-run and
transistor runs are the longest chain of the sign-off. The dco bench runs on
`agrquad_ring`, the ring with every load it drives, without the TDC, and
takes more than the 5 CPU minutes a corner of the plan, after three attempts
(doc/failures/dco_bench_cpu.rst). The CPU items are listed in
`signoff/pending`. The closed-loop deck holds 898 MOSFETs (the loop bench's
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

`make logic` runs the logic bench, the controller closed around the
phase-domain plant with its cases and the reset test. `make crossings` runs
the configuration of the crossings of passives against transistors alone.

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
