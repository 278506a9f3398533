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
| Band cover, low end (MHz) | at most 500 | 277.2 | 207.7 | 372.2 | dco |
| Band cover, high end (MHz) | at least 800, 880 at ss_hot | 1138.0 | 905.2 | 1446.3 | dco |
| Band overlap (% of fine range) | at least 25 | 84.0 | 80.6 | 85.4 | dco |
| Fine range (% of frequency) | | 50.7 | 41.9 | 64.2 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 44.7 | 43.6 | 37.3 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 40.1 | 48.9 | 43.7 | dco |
| Band step (%) | | 8.6 | 8.7 | 8.6 | dco |
| Drift at fixed codes (%) | | 4.6 | 8.8 | 7.5 | dco |
| Supply pushing at the 800 MHz lock code, -40 C (% per 100 mV) | | 2.55 | 4.87 | 1.20 | dco |
| Drift allowance (%) | at least 0 | 32.9 | 15.7 | 40.6 | dco |
| Restart error 50 ns after a long clamp (%) | at most 0.01 | 0.0013 | 0.0007 | 0.0026 | dco |
| Frequency step when the gates open (%) | at most 0.05 | 0.0012 | 0.0018 | 0.0014 | dco |
| DAC carry step (ps) | at most 25 | 14.4 | 10.8 | 20.9 | dco_step |
| DAC DNL at the binary carries (LSB) | at most 1 | 0.54 | 0.78 | 0.72 | dco_step |
| DCO settling after a 64-code step (ns, to 5 %) | | 4.0 | 5.7 | 3.8 | loop, lag run |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.6 | 35.7 | 21.2 | tdc |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.9 | -10.6 | tdc |
| Lock wander, 20 judged cycles (ps p-p) | at most 50 | 19.2 | 12.6 | 26.3 | loop, hold run |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 22.6 | 15.9 | 29.0 | loop, hold run |
| Model against transistors (%) | at most 20 | 5.0 | 7.9 | 15.5 | loop, step run |
| Loop closure off the threshold (TDC steps) | at most 1 | 0.17 | 0.02 | 0.00 | loop, hold and step runs |
| Miscounted divider cycles, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, hold and step runs |
| Corrections judged for sign | at least 1 | 6 | 5 | 6 | loop, hold and step runs |
| Settling cycles over the model's | at most 2 | 0 | 1 | 0 | loop, settling run |
| Settling run wander, last 20 cycles (ps p-p) | at most 50 | 18.3 | 11.8 | 9.9 | loop, settling run |
| Behavioural ring against the step run (%) | at most 20 | 7.4 | 13.4 | 5.9 | loop, settling and step runs |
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
| Band cover, low end (MHz) | at most 500 | 205.0 | 448.2 |
| Band cover, high end (MHz) | at least 800 | 893.0 | 1300.4 |
| Band overlap (% of fine range) | at least 25 | 80.2 | 82.1 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 42.0 | 20.8 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 43.5 | 40.9 |
| Drift allowance (%) | at least 0 | 13.8 | 9.5 |
| Supply pushing (% per 100 mV) | | 5.16 | 0.94 |

The crossings of passives against transistors have their own configuration,
`signoff/crossings.toml` (run by `make crossings`), with the dco and tdc
benches at ss devices with low resistance and capacitance and at ff devices
with high resistance and capacitance. Its figures come from the same
`.ci/run`. The drift allowance at ss with low resistance and capacitance,
125 C, is missed (doc/failures/dco_drift_ss_low_rc.rst).

| Figure | Limit | ss, low RC, -40 C, 1.71 V | ss, low RC, 125 C, 1.71 V | ff, high RC, 27 C, 1.80 V | ff, high RC, -40 C, 1.89 V |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 413.4 | 427.3 | 153.3 | 126.2 |
| Band cover, high end (MHz) | at least 800 | 1016.1 | 1012.1 | 1186.8 | 1221.8 |
| Band overlap (% of fine range) | at least 25 | 78.5 | 76.4 | 86.6 | 87.9 |
| Fine range (% of frequency) | | 25.9 | 24.9 | 90.7 | 118.1 |
| Band step (%) | | 5.5 | 5.8 | 12.5 | 14.3 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 39.7 | 42.7 | 41.9 | 43.8 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 37.3 | 43.5 | 41.3 | 43.9 |
| Drift at fixed codes (%) | | 10.1 | 10.6 | 10.9 | 9.5 |
| Supply pushing (% per 100 mV) | | 5.61 | 5.88 | 0.48 | 0.53 |
| Drift allowance (%) | at least 0 | 0.28 | -2.10, missed | 56.5 | 84.7 |
| TDC step (ps) | at most 45 | 33.75 | 35.67 | 23.61 | 21.21 |
| TDC threshold offset (ps) | -25 to 25 | -16.4 | 3.9 | -10.9 | -10.6 |

The bench CPU time of the same run is given below, bench and simulators
together, as each bench prints it, and the CPU minutes of each loop run. The
configurations run side by side, and the whole `.ci/run` took 3.4 minutes of
wall time and 22.5 CPU minutes on 8 cores of this machine. A second
clean-clone run of the final code gave every figure to the digit and took
3.9 minutes. The previous
clean-clone run of the main configuration alone took 35.9 minutes on a
slower machine of the same kind, whose benches used about 16 times the CPU
time given here. The crossings add about 27 % to the main configuration's
CPU time (4.6 against 17.1 CPU minutes here), so on that machine the whole
run is estimated at 38 to 45 minutes from the CPU time alone. That figure
was not measured.

| Bench | tt | ss_hot | ff_cold | ss crossing | ff crossing |
|---|---|---|---|---|---|
| dco (CPU minutes) | 0.97 | 1.03 | 1.33 | 0.80 | 0.75 |
| dco_step (CPU minutes) | 0.65 | 0.80 | 0.77 | | |
| tdc (CPU minutes) | 0.08 | 0.08 | 0.12 | | |
| loop (CPU minutes) | 3.2 | 2.9 | 3.6 | | |
| loop pre-run (CPU minutes) | 0.2 | 0.2 | 0.2 | | |
| loop hold run (CPU minutes) | 0.9 | 0.8 | 1.0 | | |
| loop step run (CPU minutes) | 0.9 | 0.8 | 1.1 | | |
| loop settling run (CPU minutes) | 0.5 | 0.5 | 0.6 | | |

| Bench, crossings configuration | ss, low RC, -40 C | ss, low RC, 125 C | ff, high RC, 27 C | ff, high RC, -40 C |
|---|---|---|---|---|
| dco (CPU minutes) | 0.83 | 0.97 | 0.92 | 1.52 |
| tdc (CPU minutes) | 0.08 | 0.08 | 0.10 | 0.12 |

The loop bench's three runs run side by side, one ngspice thread each, after
its block measurements and its pre-run. The transistor runs take 100 time
steps a DCO cycle, which moved the ring by 52 ppm against 200, and used 17
to 21 CPU minutes a run on the slower machine, under the 30 a run. The 64-code step up and back
runs once a corner, as the loop bench's lag run, which gives the ring's time
constant to the model and the DCO settling to the table. The DCO benches run
at a lower priority than the loop bench, whose pre-run and transistor runs
are the longest chain of the sign-off. The dco bench runs on
`agrquad_ring`, the ring with every load it drives, without the TDC, and
took 11 to 20 CPU minutes a corner on the slower machine, more than the 5 of
the plan, after three attempts (doc/failures/dco_bench_cpu.rst). That item is listed in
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

`make crossings` runs the configuration of the crossings of passives
against transistors alone.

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
