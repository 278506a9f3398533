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

RESULTS_TABLE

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
