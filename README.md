agrquad
=======

agrquad is the four-phase receive clock of a four-lane SerDes on SKY130. It is
an all-digital PLL that multiplies a 100 MHz reference by N = 5 to 8, so its
two-stage ring DCO runs at 500 to 800 MHz and its four quadrature phases let
each lane sample at quarter rate, 2.0 to 3.2 Gb/s. The supply is 1.8 V within
5 %, over -40 to 125 C.

Each ring stage carries a cross-coupled pair whose strength is set by a 10-bit
current DAC (fine tuning) whose upper three bits drive seven equal units, and switched cap_mim_m3_1 capacitors on the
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
on a clean clone of ac0dd4f with an empty HOME, on the schematics (no
layout is drawn yet), except the model figures. The corners are tt
(27 C, 1.80 V), ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V). A figure
outside its limit is marked "missed" and is listed in `signoff/pending`.
The verdicts were SIGNOFF OPEN for agrquad and for the crossings (10 of 11
items). Of agrquad's 57 items 50 passed; the seven left open are all on the
pending list (the standby and power rows, whose benches are not built, the
four flow rows, and the limit cycle). The three faults were each caught. The bandwidth at tt meets its 3 MHz by
0.01 MHz in this run; it follows the calibration's own noise, and read 3.40
MHz on the design of 5279f97, whose DCO differed only in the tail mirror's
diode.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 272.2 | 210.4 | 359.0 | dco |
| Band cover, high end (MHz) | at least 800, 880 at ss_hot | 1111.1 | 887.0 | 1408.7 | dco |
| Band overlap (% of fine range) | at least 25 | 84.4 | 80.6 | 86.0 | dco |
| Fine range (% of frequency) | | 52.6 | 41.1 | 68.7 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 44.6 | 45.2 | 40.7 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 44.9 | 42.2 | 45.6 | dco |
| Band step (%) | | 8.5 | 8.5 | 8.6 | dco |
| Drift at fixed codes (%) | | 3.8 | 8.4 | 8.1 | dco |
| Supply pushing at the 800 MHz lock code, -40 C (% per 100 mV) | | 2.14 | 4.64 | 0.37 | dco |
| Drift allowance (%) | at least 0 | 36.4 | 15.8 | 43.9 | dco |
| Restart error 50 ns after a long clamp (%) | at most 0.01 | 0.0003 | 0.0023 | 0.0019 | dco |
| Frequency step when the gates open (%) | at most 0.05 | 0.0003 | 0.0014 | 0.0151 | dco |
| DAC carry step (ps) | at most 25 | 4.8 | 6.9 | 5.7 | dco_step |
| DAC DNL at the binary carries (LSB) | at most 1 | 0.54 | 0.78 | 0.73 | dco_step |
| DCO settling after a 64-code step (ns, to 5 %) | | 4.2 | 5.6 | 3.8 | loop, lag run |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.6 | 35.7 | 21.2 | tdc |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.9 | -10.6 | tdc |
| Phase spacing error without mismatch (deg) | at most 4 | 0.09 | 0.06 | 0.15 | quadrature |
| Phase spacing error over 30 mismatch samples (deg) | at most 4 | 3.56 |  |  | quadrature |
| Duty cycle, worst phase (%) | 50 +/- 2, stretch | 52.2 | 53.1 | 52.4 | quadrature |
| Lock wander, 20 judged cycles (ps p-p) | at most 50 | 22.3 | 31.2 | 14.2 | loop, carry run |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 25.4 | 34.4 | 17.0 | loop, carry run |
| Model against transistors (%) | at most 20 | 3.2 | 5.2 | 3.5 | loop, step run |
| Loop closure off the threshold (TDC steps) | at most 1 | 0.01 | 0.01 | 0.02 | loop, carry and step runs |
| Miscounted divider cycles, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, carry and step runs |
| Corrections judged for sign | at least 1 | 4 | 4 | 5 | loop, carry and step runs |
| Settling cycles over the model's | at most 2 | 0 | 1 | 0 | loop, settling run |
| Settling run wander, last 20 cycles (ps p-p) | at most 50 | 12.1 | 15.1 | 11.5 | loop, settling run |
| Behavioural ring against the step run (%) | at most 20 | 9.4 | 7.6 | 6.7 | loop, settling and step runs |
| Carry run: carry, N, band | | 384, 5, 17 | 384, 5, 9 | 384, 8, 11 | loop, carry run |
| Carry run: reference offset (%) | | -0.413 | +1.032 | -0.142 | loop, carry run |
| Limit cycle with the DAC's carries (ps p-p) | at most 20 | 34.3, missed | | | logic, model at every corner and crossing |
| Logic bench failures, cases, reset unknowns | 0, at least 8, 0 | 0, 25, 0 | | | logic |
| Integrated jitter, 10 kHz to 50 MHz (ps rms) | at most 14 | 11.61 | 7.96 | 13.52 | model (estimate from device noise) |
| Closed-loop bandwidth at the near-lock gains (MHz) | 3 to 6 | 3.01 | 5.58 | 3.97 | model, phase modulation with noise |
| Closed-loop peaking at the near-lock gains (dB) | at most 2 | 1.14 | 1.20 | 1.19 | model, phase modulation with noise |
| Relock after a 0.2 % drift, worse sign (us) | at most 1 | 0.529 | 0.659 | 0.529 | model, RTL in cocotb |

The jitter, bandwidth, peaking and relock figures are the model bench's
(datasheet section 8): device noise estimated from the ring's impulse
sensitivity and `.noise`, the RTL's own gains from a cold start in cocotb,
and the quantised loop with that noise. ngspice has no periodic noise
analysis, so they are estimates, not simulated jitter. The cold start runs
around a plant with the ring's white FM and the reading noise; with the
ring's estimated flicker FM added to the plant as well, the calibration at
tt ended in cal_fail in 6 of 8 seeds. The bench prints that run beside the
rows, and the item is listed in `signoff/pending` as calibration_flicker
(doc/failures/calibration_ring_flicker.rst).
The limit cycle is the quantised model's worst peak-to-peak over one fine
step of offset at the G of every CI corner and passive crossing, at the lock
code and with the lock on the 384 and 512 carries, with the DNL and phase
steps of the carries that the dco_step bench measures. Without the carries
it is 17.2 ps.

The loop bench's hold run sits on the carry of the fine DAC with the larger
step (384 at every corner), at the N and band that bring the lock code
nearest to it, with the reference moved by the offset in the table so that
the lock lies half a step up the carry. Both gate lines of every DAC leg
come from matched final inverters, so a change across the carry moves the
ring's phase by 7 ps at most, either way (doc/failures/dco_dac_carry_glitch.rst),
against 8 to 20 ps the same way with the drivers before. The dither across
the carry meets the deterministic jitter row at every corner, by 0.8 ps at
ss_hot. The DNL of +0.35 to +0.65 LSB there is unchanged, and with it the
model's limit cycle misses its 20 ps at the high G of the ff crossings
(doc/failures/dco_dac_carry_loop.rst). At ff_cold the 100 ps step of the
step run lands beside the TDC's lowest threshold. The sign beyond the range
counts as the code past it for three readings and as 12 codes only from the
fourth, so a run's response no longer splits on whether it reads code 1 or
the sign alone there (doc/failures/loop_sign_weight_at_range_edge.rst).

The quadrature bench runs `agrquad_analog` without its TDC at the corner's
own 800 MHz code with the divider at N = 8, the gates open and each output
into its 20 fF of wire and its lane sampler, and judges 16 ring cycles. At tt
it runs 30 fixed-seed mismatch samples. Each sample probes its ring at the
corner's typed-in code and moves the fine code once on the nominal gain, in
one ngspice session with its judged run, since runs in sessions of their own
drew other mismatch (doc/failures/clk_quadrature_bench_code.rst). The
worst spacing over the 30 samples is 3.56 degrees (sample 15). The DAC's
final drivers added 80 devices ahead of the clock path in the netlist, so
the same seeds now draw other mismatch on the clock gates, and the earlier
draws missed the row on two samples, at 4.15 and 4.44 degrees, with the
clock path as it is now. The margin is therefore that of the draw, not of a
change to the clock path (doc/failures/clk_quadrature_mismatch.rst).
The duty stretch row is printed and missed by up to 1.1 %. The ff_cold
nominal spacing reads 0.13 degrees on this deck against 0.05 on the whole
`agrquad_analog`, at the same code; a 0.4 % smaller time step gives 0.05,
so the difference is where the time points fall.

The same run holds the DCO rows at two crossings of the ranges that no
sign-off corner holds. The ss crossing is process ss with high resistance
and capacitance at -40 C and 1.71 V, and the ff crossing is process ff with
low resistance and capacitance at 125 C and 1.71 V.

| Figure | Limit | ss crossing | ff crossing |
|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 210.8 | 442.7 |
| Band cover, high end (MHz) | at least 800 | 884.3 | 1268.2 |
| Band overlap (% of fine range) | at least 25 | 80.3 | 82.4 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 40.8 | 23.3 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 40.9 | 42.4 |
| Drift allowance (%) | at least 0 | 14.9 | 8.4 |
| Supply pushing (% per 100 mV) | | 4.70 | 0.23 |

The crossings of passives against transistors have their own configuration,
`signoff/crossings.toml` (run by `make crossings`), with the dco and tdc
benches at ss devices with low resistance and capacitance and at ff devices
with high resistance and capacitance. Its figures come from the same
`.ci/run`. The drift allowance at ss with low resistance and capacitance,
125 C, is missed (doc/failures/dco_drift_ss_low_rc.rst).

| Figure | Limit | ss, low RC, -40 C, 1.71 V | ss, low RC, 125 C, 1.71 V | ff, high RC, 27 C, 1.80 V | ff, high RC, -40 C, 1.89 V |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 418.0 | 427.2 | 145.3 | 118.0 |
| Band cover, high end (MHz) | at least 800 | 1001.8 | 991.4 | 1150.8 | 1185.6 |
| Band overlap (% of fine range) | at least 25 | 78.3 | 76.3 | 87.0 | 88.4 |
| Fine range (% of frequency) | | 25.0 | 24.3 | 99.3 | 131.7 |
| Band step (%) | | 5.3 | 5.7 | 12.4 | 14.3 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 38.0 | 41.6 | 42.3 | 42.6 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 39.6 | 39.9 | 38.4 | 40.9 |
| Drift at fixed codes (%) | | 9.7 | 9.8 | 12.1 | 11.5 |
| Supply pushing (% per 100 mV) | | 5.36 | 5.41 | -0.69 | -0.87 |
| Drift allowance (%) | at least 0 | 0.40 | -1.04, missed | 62.8 | 94.6 |
| TDC step (ps) | at most 45 | 33.75 | 35.67 | 23.61 | 21.21 |
| TDC threshold offset (ps) | -25 to 25 | -16.4 | 3.9 | -10.9 | -10.6 |

The bench CPU time of the same run is given below, bench and simulators
together, as each bench prints it, with the wall time of each bench run as
a share of its time-out. The machine has 8 cores. Both configurations run
side by side, signoff with `-j 6` for agrquad and `-j 2` for the crossings,
and every simulator holds one of 8 machine-wide slots while it runs, a
quarter of them kept for the loop bench (`bench/spice.py`), so no more than
8 simulator threads ran at once. The sign-off took 36 minutes of wall time
and about 176 CPU minutes before the faults, which took 9.4 minutes more;
the whole `.ci/run` took 39 minutes. The largest share of a time-out was
the logic bench's, 8.7 of its 30 minutes (29 %); the longest bench run was
the loop bench at ff_cold, 17.6 of its 150 minutes. The model bench takes
5.68, 4.92 and 8.02 CPU minutes, against the dco bench's 4.23, 3.93 and
8.30 at the same corners, which it is to stay under; that item is listed in
`signoff/pending`. The CI run of 5279f97 on the same machine took 45
minutes of sign-off for the same benches, its CPU minutes a third higher
throughout, the dco and crossings benches included, which had not changed,
and a clean clone of a3c1911, which changed only docs, a test helper and an
RTL comment, took 46 minutes in all with its CPU minutes 29 % higher, the
same verdicts, and the same jitter, bandwidth and ff_cold settling fit,
the figures compared (ci_wall_time in `signoff/pending`).
Machines of one kind differ by more than ten times.

| Bench (CPU minutes) | tt | ss_hot | ff_cold | ss crossing | ff crossing |
|---|---|---|---|---|---|
| dco | 4.2 | 3.9 | 8.3 | 6.6 | 4.3 |
| dco_step | 2.9 | 2.4 | 4.0 | | |
| tdc | 0.23 | 0.23 | 0.28 | | |
| quadrature, nominal run | 0.38 | 0.32 | 0.45 | | |
| quadrature, 30 samples at tt | 10.4 in all | | | | |
| loop | 23.8 | 21.0 | 29.5 | | |
| model | 5.7 | 4.9 | 8.0 | | |
| logic (once, no corner) | 8.7 | | | | |
| faults: logic rerun, tdc reruns, model reruns | 8.6, 0.77 in all, 20.9 in all | | | | |

| Bench, crossings configuration (CPU minutes) | ss, low RC, -40 C | ss, low RC, 125 C | ff, high RC, 27 C | ff, high RC, -40 C |
|---|---|---|---|---|
| dco | 6.4 | 4.1 | 4.1 | 10.2 |
| tdc | 0.23 | 0.22 | 0.25 | 0.30 |

The loop bench's runs run side by side, one ngspice thread each, after its
block measurements and its pre-run. The transistor runs take 100 time steps
a DCO cycle, which moved the ring by 52 ppm against 200. The 64-code step up
and back runs once a corner, as the loop bench's lag run, which gives the
ring's time constant to the model and the DCO settling to the table. The
dco bench runs on `agrquad_ring`, the ring with every load it drives,
without the TDC, and takes more than the 5 CPU minutes a corner of the plan
at ff_cold and at the ss crossings of the crossings configuration, after
three attempts (doc/failures/dco_bench_cpu.rst). The CPU items are listed in
`signoff/pending`. The closed-loop deck holds 990 MOSFETs (the loop bench's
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
phase-domain plant with its cases and the reset test. `python3 bench/relock.py
tt ss_hot ff_cold` runs the controller's standby relock around the same plant at
those entries of `tests/cases/logic_corners.json`, with 2 ps of phase walk and
2 ps of white noise, and the model bench calls its `run()` at its own corner.
`make crossings` runs the configuration of the crossings of passives against
transistors alone.

`.ci/run` installs what it needs, builds everything, runs `make test`, and runs
signoff on every configuration in `signoff/`. The Makefile and `.ci/run` take
`PDK=sky130A` and `PDK_ROOT=/opt/pdk` where the environment does not set
them.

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
