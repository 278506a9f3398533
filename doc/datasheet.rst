agrquad datasheet
=================

1 Description
-------------

agrquad makes the four sampling phases of a four-lane receiver from a 100 MHz
reference. The DCO runs at N times the reference, N = 5 to 8, so the phases
run at 500 to 800 MHz and each lane samples at quarter rate. The loop is
all-digital: a 12-stage flash TDC compares the reference with the retimed
divider edge, and a PI filter in the controller sets a 10-bit fine code and a
5-bit band code of a two-stage ring DCO.

The macro has two parts. ``agrquad_analog`` holds the reference buffer, the
TDC and ``agrquad_ring``, which is the DCO bias and core with every load the
ring drives: divider, retimer, phase dummies, four clock gates and four phase
buffers. ``agrquad_ctrl`` is synthesisable SystemVerilog clocked by the
buffered reference.

Each ring stage pairs a main inverter with a cross-coupled latch, and the
fine DAC steers its legs between the main and the latch tails, which are
three times their diodes. Each side of a leg is one lvt n switch with its
source on the leg node, so the leg sits at the same voltage whichever side
it steers to, and it keeps its headroom at -40 C and 1.71 V. Both gate lines of a
leg come from final inverters of one size with one load, held together by a
weak cross-coupled pair, so the two sides hand over as mirror images and a
carry moves the ring's phase by a few picoseconds either way. The six low bits share
one unit through two stages of equal splitters, whose gate is set by a stack
of five units in series, so the shared unit stays in saturation at every
corner and the DAC's DNL at its carries stays under 1 LSB. Every off band
capacitor has its plate held at its own ring node by a minimum p switch, so
a clamp of any length leaves no charge across it and the ring restarts at its
settled frequency. Each clock gate takes its phase through two inverters, so
the ring sees the same load with the gate open or closed. Every NMOS on the
way from a ring node to its output is an lvt device, whose threshold in the
kit's mismatch model spreads about 2.5 times less than the regular device's
at the same small size, and the first inverter, which sees the ring's slow
edge, is as large as the top band at ss_hot allows.

2 Operating conditions
----------------------

The IP is specified over the conditions below. The corners of the sign-off
runs sit at the ends of this range.

========================= =========== =========== =========
Parameter                 Min         Typ         Max
========================= =========== =========== =========
Supply VDD                1.71 V      1.80 V      1.89 V
Junction temperature      -40 C       27 C        125 C
Reference frequency                   100 MHz
Division ratio N          5                       8
Output frequency          500 MHz                 800 MHz
Load on each clk_out                  40 fF
========================= =========== =========== =========

The 40 fF load is a 20 fF lane-sampler input and 20 fF of wire. The
sign-off corners are tt (tt devices, 27 C, 1.80 V), ss_hot (ss, 125 C,
1.71 V) and ff_cold (ff, -40 C, 1.89 V).

3 Pins
------

The analog macro has the ports below. Codes and enables come from
``agrquad_ctrl`` at 1.8 V logic levels.

=================== ====== ==========================================================
Port                Dir    Function
=================== ====== ==========================================================
ref_in              in     100 MHz reference
band[4:0]           in     coarse band, capacitance rises with the code
fine[9:0]           in     fine code, frequency rises with the code
dco_en              in     ring runs when high, clamped when low
bias_en, dac_en     in     bias core and DAC leg on
n_sel[1:0]          in     divide by 5 + n_sel
div_rst             in     divider held while high
tdc_clr             in     clears the TDC sign arbiter while high
gate_en, gate_clr   in     opens the four clock gates in phase order, clears them
clk_ref             out    buffered reference, the logic clock
div_rt              out    divider edge retimed on ph0
tdc_q[11:0]         out    TDC thermometer code
tdc_sign            out    sign of the phase error beyond the TDC range
gate_st             out    high while any gate is open
clk_out[3:0]        out    0, 90, 180 and 270 degree phases
VDD, VSS            supply 1.8 V and ground
=================== ====== ==========================================================

The controller adds ``rst_n``, ``standby``, a register port (``reg_addr``,
``reg_wdata``, ``reg_we``, ``reg_rdata``) and the status outputs ``locked``,
``ref_lost`` and ``cal_fail``.

4 Characteristics
-----------------

The table gives each figure at the three sign-off corners, from the
schematic benches named in the last column, all in one ``signoff run
signoff/agrquad.toml`` in ``.ci/run`` on a clean clone of d876b09. Every
figure meets its limit. The deterministic jitter is judged with the lock
code on the fine DAC's carry with the largest step, the 768 carry at tt,
the 896 carry at ss_hot and the 640 carry at ff_cold.

===================================== ============== ========= ========= ========= ==========
Parameter                             Limit          tt        ss_hot    ff_cold   Bench
===================================== ============== ========= ========= ========= ==========
Band cover, low end (MHz)             at most 500    279.7     214.5     374.8     dco
Band cover, high end (MHz)            at least 800   1107.2    884.1     1401.4    dco
Band overlap (% of fine range)        at least 25    84.4      80.4      85.8      dco
Fine range (% of frequency)                          52.1      40.2      67.3      dco
Band step (%)                                        8.2       8.4       8.2       dco
Drift at fixed codes (%)                             3.3       7.8       8.5       dco
Supply pushing (% per 100 mV)                        1.86      4.34      0.27      dco
Drift allowance (%)                   at least 0     37.2      16.2      42.2      dco
Restart error after a long clamp (%)  at most 0.01   0.0006    0.0024    0.0019    dco
Step when the gates open (%)          at most 0.05   0.0002    0.0012    0.0144    dco
DAC carry step (ps)                   at most 25     4.5       4.1       9.7       dco_step
DAC DNL at the carries (LSB)          at most 1      0.068     0.107     0.022     dco_step
DCO settling to 5 % (ns)                             4.0       5.6       3.8       loop
TDC step (ps)                         at most 45     27.6      35.7      21.2      tdc
Lock wander (ps p-p)                  at most 50     11.0      15.5      4.6       loop
Deterministic jitter (ps p-p)         at most 35     13.3      18.5      7.4       loop
Model against transistors (%)         at most 20     5.6       4.2       2.3       loop
Ring at the band 0 check (MHz)        at least 800   1073.2    862.0     1349.4    cold_start
Ring's error after the bias wait (%)  at most 0.01   0.0000    0.0000    0.0000    cold_start
Ring within 0.01 % after reset (us)                  24.3      32.1      18.0      cold_start
===================================== ============== ========= ========= ========= ==========

The restart error is the ring's frequency 50 ns after its release from the
operating point with dco_en low, against its settled frequency. The DCO
settling is the time from a 64-code step at the 800 MHz preset code until the
ring's frequency stays within 5 % of its final change, the slower of the step
up and back (loop bench, lag run). The DAC DNL is the
worst one-code step of the current into the main tails at the carries of
the binary bits and of the seven units, in bands 0 and 31 with the ring
clamped, against the end-point LSB.

The cold start bench ramps the supply from zero in 20 ns with no initial
condition and releases reset at the ramp's end, with every pin as the
controller holds it through reset and the bias wait and the ring clamped.
The vbn line's transient then gives its level over the band 0 check, the
last check of a band search that finds no band at code 480 (6144 + 2 + 32 x
136 + 8 cycles after reset, for 128 cycles), and at the end of the bias
wait. Ring runs with the line forced to those levels and 2 mV each side of
its operating point give the ring's frequency at band 0, fine 896 over the
check, and its error at the end of the wait through the line's gain. The
settling time is the time after reset from which the ring stays within
0.01 % of its settled frequency.

The drift runs sit at the 800 MHz and 500 MHz lock codes, which come from
the curve through the band's ends and its middle code. The supply pushing is
the change of the ring's frequency at the 800 MHz lock code from 1.71 to
1.89 V at -40 C, per 100 mV.

The DCO and cold start rows also hold at two crossings of the ranges,
process ss with high R and C at -40 C and 1.71 V and process ff with low R
and C at 125 C and 1.71 V, each with its own rows in the same run.

===================================== ============== ============ ============
Parameter                             Limit          ss crossing  ff crossing
===================================== ============== ============ ============
Band cover, low end (MHz)             at most 500    214.2        451.9
Band cover, high end (MHz)            at least 800   881.2        1265.8
Band overlap (% of fine range)        at least 25    80.4         82.2
Lock code margin at 500 MHz (%)       at least 12.5  41.0         20.1
Lock code margin at 800 MHz (%)       at least 12.5  39.2         40.9
Drift allowance (%)                   at least 0     16.1         6.2
Supply pushing (% per 100 mV)                        4.47         0.00
Ring at the band 0 check (MHz)        at least 800   858.7        1234.6
Ring's error after the bias wait (%)  at most 0.01   0.0002       0.0000
Ring within 0.01 % after reset (us)                  43.7         19.1
===================================== ============== ============ ============

The passives can also stand against the transistors, which no sign-off
corner holds. A second configuration, ``signoff/crossings.toml``, runs the
dco, tdc, DAC DNL and cold start benches at four such crossings with the
band, overlap, lock margin, drift, TDC, DNL and cold start rows, and the
model bench at every crossing (section 8). Its figures below come from the same CI run.
The drift allowance at ss with low resistance and capacitance at 125 C is
missed and listed as an open item (section 12).

===================================== ============== ============ ============ ============ ============
Parameter                             Limit          ss, low RC,  ss, low RC,  ff, high RC, ff, high RC,
                                                     -40 C 1.71 V 125 C 1.71 V 27 C 1.80 V  -40 C 1.89 V
===================================== ============== ============ ============ ============ ============
Band cover, low end (MHz)             at most 500    420.5        430.5        162.3        143.2
Band cover, high end (MHz)            at least 800   1000.3       989.7        1145.9       1174.4
Band overlap (% of fine range)        at least 25    78.3         75.9         86.6         87.6
Fine range (% of frequency)                          24.9         23.8         94.3         123.0
Band step (%)                                        5.3          5.7          11.2         11.5
Lock code margin at 500 MHz (%)       at least 12.5  45.1         40.0         44.3         45.5
Lock code margin at 800 MHz (%)       at least 12.5  39.7         39.8         46.2         41.2
Drift at fixed codes (%)                             9.3          9.4          11.6         10.9
Supply pushing (% per 100 mV)                        5.15         5.18         -0.21        -0.92
Drift allowance (%)                   at least 0     1.10         -0.61        60.0         89.6
TDC step (ps)                         at most 45     33.78        35.67        23.61        21.23
TDC threshold offset (ps)             -25 to 25      -16.5        3.9          -10.9        -10.8
DAC DNL, worst carry (LSB)            at most 0.5    0.110        0.201        0.024        0.025
Ring at the band 0 check (MHz)        at least 800   984.7        973.2        1094.0       1113.1
Ring's error after the bias wait (%)  at most 0.01   0.0000       0.0000       0.0001       0.0000
Ring within 0.01 % after reset (us)                  34.4         19.2         30.7         29.8
===================================== ============== ============ ============ ============ ============

The TDC gives clean thermometer codes and the right sign beyond its range
at every crossing.

5 Phase spacing
---------------

The quadrature bench runs agrquad_analog without its TDC at its corner's
800 MHz code with the divider at N = 8, the gates open and each output into
its 20 fF of wire and its lane sampler. A short ring run at the corner's
typed-in code moves the fine code once on the nominal gain, and the judged
run follows in the same ngspice session, so that a mismatch sample keeps one
draw throughout. It judges 16 ring cycles once every gate is open:
the spacing error is the worst of the four spacings between rising edges at
clk_out against 90 degrees, and the duty error the worst departure of a
phase from 50 %. The table gives the figures of the clean-clone CI run of
d876b09 (schematic), with 30 fixed-seed mismatch samples at tt.

===================================== ============== ========= ========= =========
Parameter                             Limit          tt        ss_hot    ff_cold
===================================== ============== ========= ========= =========
Spacing error, no mismatch (deg)      at most 4      0.15      0.07      0.14
Spacing error, 30 samples (deg)       at most 4      3.57
Ring spacing, 30 samples (deg)                       2.21
Duty cycle (%)                        50 +/- 2       52.2      53.0      52.2
===================================== ============== ========= ========= =========

The spacing row is met over the 30 samples, at 3.57 degrees on sample 10
(3.46 in the run of fd4d07d, where the bias devices drew other mismatch of
their own; every later MOSFET draws the same, doc/failures/dco_bias_cold_start_line.rst;
3.56 on sample 15 in the run of ac0dd4f, before the DAC's copies became
multiplied instances and its p switches were taken out, 3.46 in the run of
535b3f0, before the tail mirror's diode was widened,
and 3.76 on sample 17 in the run of f1f2b46, before the bias-line change).
The DAC's final drivers added devices ahead of the clock path in the
netlist, so the same seeds draw other mismatch than in the run of 220604f,
where the same clock path missed the row on 2 samples (4.15 and
4.44 degrees). The margin is that of the draw. At ff_cold the nominal
figure moves by about 0.08 degrees with where the time points fall, 0.05
degrees on the whole agrquad_analog and 0.13 on the bench's deck at the same
code and step. Over the 120 spacings of the earlier CI run of 1b57dbf the
error spread with a standard deviation of 1.49 degrees at clk_out
and 0.97 degrees at the ring's own nodes, and most of the rest comes from the
first inverter of each gate, whose size the ss_hot top band caps
(doc/failures/clk_quadrature_mismatch.rst). The duty is set by that
inverter's threshold, which lies near the level where the ring's own
waveform is high half the time, about 0.7 V, and misses the stretch row by
up to 1.1 %.

6 Band map
----------

Each band spans the whole fine code. Adjacent bands overlap, so a frequency
can be reached with its lock code at least 12.5 % of the fine range from
either DAC end. The plot shows the 32 bands at the three corners (dco bench,
schematic, clean-clone CI run of d876b09).

.. image:: plots/tuning_curves.png

7 Loop
------

The filter acts once a reference cycle on the TDC code taken about a
threshold of 6 codes. Beyond the TDC range the arbiter's sign is worth the
code past the range, 0 or 12, for its first three readings on one side, and
12 codes from the fourth on, so that a step just past the range gets nearly
the kick of the last code and an error that stays beyond it slews
(doc/failures/loop_sign_weight_at_range_edge.rst). The gains are set from
the loop gain G = N Kdco / (f0^2 t_lsb), the drift in TDC codes a reference
cycle for one fine step, so that the normalised gains are alpha = 0.17 and
beta = 0.005. These give a 4.3 MHz closed-loop bandwidth with 1.2 dB of
peaking in the linear model; section 8 gives the bandwidth of the quantised
loop with noise at the gains the controller loads. The sequencer measures G
in calibration with the loop closed on gains that are safe for G up to 0.6,
from two fine-code dithers and the fine codes that reached the DAC
(section 10). The step's gains it then loads pull the loop in and take
beta = 0.01, twice the nominal, so that the PI zero's tail after a standby
restart is short (doc/failures/standby_gates_tail.rst). It then measures
the loop's gain on the lock threshold three times with a dither of 0.5 / G
codes that alternates every cycle, first on the step's gains and then each
time on the near-lock gains of the measurement before. The near-lock gains
are alpha / (G K) and beta / (G K), with K the threshold's gain over the
step's, and the DAC lag's pass-through of the alternating dither comes
from the calibration's own fast dither, not from a fixed figure
(doc/failures/near_gains_pass_through.rst). The loop bench's preset mode
loads the gains from the register block.

The loop gain moves over the corners and crossings with the DCO gain and
the TDC step, and the sequencer's normalisation must measure and represent
the whole span, 0.06 to 0.46. The table gives the DCO gain a code (the
band's span over 1023 codes, in the band the search chooses) and the TDC
step from the dco and tdc benches of the clean-clone CI run of 1b57dbf
(schematic), and G at N = 5 (500 MHz)
and N = 8 (800 MHz).

================================ ========== ========== ======== ========== ========
Corner or crossing               TDC step   Kdco at    G at     Kdco at    G at
                                 (ps)       500 MHz    N = 5    800 MHz    N = 8
                                            (kHz)               (kHz)
================================ ========== ========== ======== ========== ========
tt                               27.55      245.8      0.178    341.7      0.155
ss_hot                           35.67      208.9      0.117    258.1      0.090
ff_cold                          21.21      295.7      0.279    445.6      0.263
ss, low RC, -40 C, 1.71 V        33.75      124.5      0.074    187.2      0.069
ss, low RC, 125 C, 1.71 V        35.67      118.0      0.066    178.8      0.063
ff, high RC, 27 C, 1.80 V        23.61      401.3      0.340    519.8      0.275
ff, high RC, -40 C, 1.89 V       21.21      489.8      0.462    622.4      0.367
================================ ========== ========== ======== ========== ========

The loop bench measures the corner's blocks first, side by side: the fine
curve of the band that the search chooses for 800 MHz and the TDC step. A
62 ns open-loop pre-run on transistors then gives the ring's frequency under
the loop's own load, which corrects the preset code, the divider's phase for
the restart, and the latency from the counted ph0 edge to div_rt. Beside it
the ring's lag after a 64-code fine step is fitted at the preset code. Three
runs follow side by side, each from the operating point with the ring
clamped, which is the state a clamp of any length leaves.

- The carry run (transistors) holds the lock on the fine DAC's carry with
  the larger step, 384 at every corner. The bench reads the DNL of the 384
  and 512 carries at the preset band, chooses the N and band that bring the
  lock code nearest the carry, and moves the reference by at most 0.43 % so
  that the lock lies half a step up it, with a pre-run of its own. It
  closes the loop on the TDC threshold and judges 20 reference cycles from
  the eighth, once the gates are open: the wander of div_rt against the
  reference, the TIE of every phase, the count of N ring cycles in every
  divider cycle and the sign of every correction more than two TDC steps
  off the threshold.
- The step run (transistors) is the same run with the reference 100 ps late
  from the eighth cycle. The quantised model, started from its state in the
  cycle before the step and carrying the measured lag, is compared with it.
- The settling run uses a behavioural ring fitted to the blocks with the
  TDC, reference buffer and controller as in the product. It starts 150 ps
  off, steps by 100 ps at cycle 20, and is held to the model's count.

The transistor runs take 100 time steps a DCO cycle and the settling run
the same. The plot shows the three responses to the step at tt, from the
clean-clone CI run of d876b09 (settling run, transistor step run, model).
In that run the carry run locked on the 768 carry at N = 6 in band 16 at
tt, on the 896 carry at N = 7 in band 5 at ss_hot and on the 640 carry at
N = 7 in band 21 at ff_cold, with the reference moved by +0.341, +0.477 and
+0.142 %. Over its 20 judged cycles the wander is 11.0 ps at tt, 15.5 ps at
ss_hot and 4.6 ps at ff_cold, and the worst TIE 13.3, 18.5 and 7.4 ps.
Every divider cycle held N ring cycles and every judged correction had the
right sign. After the step the model differs from the transistors by 5.6 %
of the step at tt, 4.2 % at ss_hot and 2.3 % at ff_cold, and the settling
run from the step run by 2.6, 5.5 and 11.3 %.
At ff_cold the step lands beside the TDC's lowest threshold; since the
sign beyond the range counts as the code past it for three readings, the
runs no longer split on which of the two they read there
(doc/failures/loop_sign_weight_at_range_edge.rst). The settling run
settles within the model's count plus one cycle at every corner.

.. image:: plots/lock_transient.png

8 Noise, bandwidth and relock
-----------------------------

These figures are the model's, from the model bench (``bench/model.py``)
in the clean-clone CI run of d876b09. ngspice has no periodic noise analysis
and its devices are silent in transient, so every noise and jitter figure
here is an estimate from simulated sensitivities and device noise, not a
simulated jitter.

At its own corner the bench measures the blocks on the schematics: the
800 MHz lock code that the controller's band search takes, the TDC step,
the fine DAC's DNL, and one run of the ring with every load it drives
through a standby exit at 100 time steps a cycle
(doc/failures/model_restart_walk_grid.rst), which gives the restart offset, the DAC's lag, the
384 and 512 carry steps on whole divider cycles and the analog power. The
ring's impulse sensitivity comes from 32 charge kicks of 4 fC on its four
nodes in one transient, and its device noise from ``.noise`` at 8 bias
points of the cycle; the bias, the DAC and dco_core's own mirrors are taken
as slow frequency modulation through the measured gains of the bias lines
(``bench/ring_noise.py``). The reference buffer, the TDC's inputs, the clock
gates and the phase buffers are held at their switching points.

The RTL then runs a cold start and six standby exits (cocotb on Icarus,
``bench/relock.py``) around a plant built from those measurements, with the
ring's white, flicker and slow FM drawn exactly as the noise model draws
them and the reading noise, and its gains are read bit for bit. The exits
move the ring by +0.2 and -0.2 %, and by each of those with the drift that
the vbn line's leak adds over 1 ms and 100 ms of standby. The leak comes
from an operating point of the standby state with the line held at its lock
level, the line's capacitance from a small AC run, and the ring's gain to the line from two runs with it forced 2 mV
either side. Each noise draw (seed) runs its own cold start and relocks,
and the loop on its own gains. CI runs seeds 1 and 2, and every row takes
the worst. The quantised loop (``model/noise_model.py``) runs 131,072
reference cycles at those gains,
with the ring's white and flicker FM, the reading noise, the TDC and fine
quantisation, the sigma-delta, the lag and the carries. The jitter is its
output phase's spectrum from 10 kHz to 50 MHz, with the gates and phase
buffers added. The bandwidth and peaking come from modulating the
reference's phase at 21 frequencies from 0.25 to 20 MHz, each run with both
signs on the same noise.

===================================== ============= =========== =========== ===========
Free-running ring at 800 MHz          Unit          tt          ss_hot      ff_cold
===================================== ============= =========== =========== ===========
Ring devices, at 1 MHz                dBc/Hz        -90.9       -92.8       -89.6
Fine DAC, at 1 MHz                    dBc/Hz        -99.0       -99.7       -97.7
Bias, at 1 MHz                        dBc/Hz        -95.7       -96.4       -94.1
All sources, at 100 kHz               dBc/Hz        -60.1       -63.2       -58.0
All sources, at 1 MHz                 dBc/Hz        -89.2       -90.6       -87.8
All sources, at 10 MHz                dBc/Hz        -110.8      -112.3      -109.9
Flicker corner                        kHz           275         216         416
===================================== ============= =========== =========== ===========

===================================== ============= ============= ============= =============
Locked loop                           Limit         tt            ss_hot        ff_cold
===================================== ============= ============= ============= =============
Phase noise at 10 MHz (dBc/Hz)                      -105.6        -107.8        -107.2
Jitter, ring devices (ps rms)                       7.02          5.51          7.64
Jitter, fine DAC (ps rms)                           2.87          2.54          3.21
Jitter, bias (ps rms)                               3.72          3.19          4.25
Jitter, reference buffer, TDC (ps)                  0.05          0.08          0.05
Jitter, TDC quantisation                            4.87          4.03          4.24
Jitter, fine quantisation                           0.00          0.00          0.00
Jitter, clock gate and phase buffer                 0.04          0.05          0.05
Integrated jitter (ps rms)            at most 14    9.25          7.64          9.82
Analog power (mW)                                   4.29          3.60          5.22
Figure of merit (dB)                                -214.4        -216.8        -213.0
Bandwidth, seeds 1 and 2 (MHz)        3 to 6        3.75, 3.41    4.02, 4.66    3.94, 4.86
Bandwidth's margin (%)                at least 10   13.6          22.4          18.9
Peaking, worst seed (dB)              at most 2     1.43          1.54          1.23
Bandwidth, the step's gains (MHz)                   6.96          12.71         5.42
Threshold gain, RTL and fitted                      1.39, 1.29    1.83, 1.95    1.13, 1.06
Lag pass-through, seeds 1 and 2                     0.670, 0.666  0.546, 0.599  0.729, 0.780
Measured G against the plant (%)      -12 to 12     +3.2          +5.9          -5.9
Relock, +0.2 % and -0.2 % drift (us)  at most 1     0.47, 0.44    0.56, 0.41    0.49, 0.49
Relock with 1 ms of standby (us)      at most 1     0.499         0.589         0.549
Relock with 100 ms of standby (us)    at most 1     0.499         0.569         0.539
First edge after the exit (us)        at most 1     0.780         0.720         0.920
Phase error at that edge (ps)         at most 100   32.0          81.7          37.5
vbn line's standby leak, in (pA)                    0.001         0.843         0.001
vbn line's rise (uV/ms)                             0.04          28.61         0.05
Restart offset (ps)                                 585           608           556
DAC lag (ns)                                        1.57          2.09          1.29
===================================== ============= ============= ============= =============

The budget's device terms are the linear loop's, at the gain fitted to the
modulation, and the quantisation terms what the quantised runs hold beyond
them (the fine term from a run with a DAC of no steps), so the rows add in
squares to about the total. The plan's section 4 budgets the DCO's device
noise at 11.2 ps in all (ring 8, bias 4, DAC 2.5). Every CI corner meets it
in all (ring, bias and DAC add in squares to 9.31 ps at ff_cold), and the
bias term is over its 4 ps at ff_cold and the DAC's over its 2.5 ps at
every corner. The vbn filter's pole at 64 kHz (tt), down from 85 kHz,
takes the bias term from 4.34 to 3.72 ps at tt. The budget and the spectra are those of the seed with the
most jitter (seed 2 at tt, seed 1 at ss_hot and ff_cold). The noisiest crossing, ff with high R and C at -40 C, is in
the crossings table below. The ring's tail devices are lvt
(doc/failures/dco_ring_noise_crossing.rst), and the noise estimate takes
signed transfers from each ring device to the held nodes
(doc/failures/ring_noise_estimate_signs.rst). The flicker corner reads 216
to 420 kHz, against 911 to 1584 kHz in the run of ac0dd4f, before the
signed transfers and the lvt tails. The gains come from the controller's
own cold start around the plant with the ring's white, flicker and slow FM,
which calibrated on both seeds at every corner and crossing
(doc/failures/calibration_ring_flicker.rst). The bandwidth's 10 % margin
is met on both seeds at every CI corner, at 13.6 % at tt, where it was
missed in the run of fd4d07d (6.1 %, seed 2), with the calibration's noise
drawn on other blocks; over eight seeds on fd4d07d it was missed on some
seeds, and that table has not been rerun. The relocks after 1 ms and 100 ms
of standby add the vbn line's rise over that time to the 0.2 % drift; its
leak comes from the operating point of the standby state with the line held
at its lock level. The crossings
configuration runs the same bench at every crossing, with the jitter rows
at the two where the ring is noisiest, ff with high R and C at -40 C,
1.89 V and at 27 C, 1.80 V.

===================================== ============= ============= ============= ============= =============
Crossing                              Limit         ss, -40 C     ss, 125 C     ff, 27 C      ff, -40 C
===================================== ============= ============= ============= ============= =============
Jitter, ring devices (ps rms)                       2.84          3.21          10.10         10.62
Jitter, fine DAC (ps rms)                           0.99          0.97          4.42          4.08
Jitter, bias (ps rms)                               1.10          1.16          4.89          4.14
Jitter, TDC quantisation                            2.34          2.46          4.88          5.20
Integrated jitter (ps rms)            at most 14    4.42          4.10          12.58         12.62
Bandwidth, worst seed (MHz)           3 to 6        12.78         10.44         3.80          4.42
Peaking, worst seed (dB)              at most 2     1.24          1.12          1.38          1.36
Relock, worse sign and seed (us)      at most 1     0.579         0.519         0.659         0.649
Relock with 100 ms of standby (us)                  0.579         0.539         0.659         0.649
First edge after the exit (us)        at most 1     0.740         0.710         0.910         0.950
Measured G against the plant (%)      -12 to 12     -2.1          +1.5          +10.9         +4.7
Loop gain G                                         0.073         0.065         0.271         0.375
===================================== ============= ============= ============= ============= =============

The ss crossings' columns are low resistance and capacitance at 1.71 V, the
ff crossings' high resistance and capacitance, at 1.80 V and 27 C and at
1.89 V and -40 C. At the ff crossings the device terms add in squares to
12.06 ps at 27 C and 12.11 ps at -40 C, over the plan's 11.2 ps, and the
ring's share leads (jitter_budget_crossing in ``signoff/pending``). At the
ss crossings the bandwidth is over its row (``signoff/pending``).
The figure of merit is 10 log10((jitter / 1 s)^2 (power / 1 mW)) on the
ring with its loads, the TDC and the reference buffer. The plot gives the
locked loop's phase noise by source at the corner with the most jitter.

.. image:: plots/phase_noise.png

The same bench over eight seeds at every corner and crossing (``make
seeds`` on fd4d07d, schematic, before the vbn filter's mend) gave the
figures below, failures included; it has not been rerun on this design.
Every cold start calibrated. The 100 ms column is empty at the two 125 C
corners with low or typical passives, where the vbn line's droop through
the n switch then took the ring out of the retained codes' reach.
The bandwidth spreads over the seeds with the noise of the loop gain's and
the lag pass-through's measurements, and at ss with low R and C the
threshold's gain that the dither reads is low, so the bandwidth there is
over its row on every seed (``signoff/pending``).

.. include:: model_seeds.rst

9 Registers
-----------

The register block sits on the reference clock. Reset values are the
parameters of ``agrquad_ctrl``. Band, fine code and N are taken at the next
cold start or restart, and gains on the next rising edge, so a write never
lands inside a cycle of the fine code.

======= ============ ===== ======================================================
Address Name         Bits  Content
======= ============ ===== ======================================================
0x0     CONFIG       1:0   n_sel, N = 5 + n_sel
                     4     gains from KP, KI and SHIFT in place of the measured
                     5     manual codes: BAND and FINE, no calibration
0x1     BAND         4:0   manual band
0x2     FINE_LO      7:0   manual fine code, low byte
0x3     FINE_HI      1:0   manual fine code, high bits
0x4     KP           5:0   Kp mantissa
0x5     KI           5:0   Ki mantissa
0x6     SHIFT        7:0   Ki shift (7:4), Kp shift (3:0)
0x7     LOCK         3:0   TDC threshold code
0x8     STATUS       4:0   reference lost since cleared (write 1), calibrated,
                           cal_fail, ref_lost, locked; writing bit 7 reruns
                           the cold start
0x9     CODE_LO      7:0   fine code in use, low byte
0xA     CODE_HI      1:0   fine code in use, high bits
0xB     BAND_OUT     4:0   band in use
0xC     KP_OUT       5:0   Kp mantissa in use
0xD     KI_OUT       5:0   Ki mantissa in use
0xE     SHIFT_OUT    7:0   shifts in use
0xF     STATE        4:0   sequencer state
======= ============ ===== ======================================================

10 Sequences
------------

After reset the controller runs a cold start. The ring is clamped for 6144
reference cycles while the bias settles. The filtered vbn line charges
through its two switches and Rfilter, and from a 20 ns supply ramp it brings
the ring within 0.01 % of its settled frequency 24.3 us after reset at tt
and 43.7 us after it at its slowest crossing, ss with high R and C, -40 C,
1.71 V (cold start bench, schematic, clean-clone CI run of d876b09). The
band search then runs the ring at the final N with the
gates closed, counting divider edges against reference cycles through a
Gray counter. It climbs from the slowest band (31) and stops at the first
band whose fine code 480 reaches the target, and checks that the band's
code at 12.5 % of the DAC lies below it, so the lock code keeps at least
12.5 % of the fine range to either end. The lock code then lies a band step
or less below code 480, and 33 codes or more from the 512 carry of the DAC at
every corner and crossing, so the fine code's dither does not cross the
DAC's largest carry. Where no band's code 480 reaches the target (band 0 at
ss_hot), band 0 is taken if its 87.5 % code does (lock code 605). A
successive-approximation search over 512-cycle windows then finds the fine
code within 0.2 %. The ring is clamped and restarted on a reference edge,
and the loop closes with gains safe for G up to 0.6.

Once the lock monitor has held the error within two TDC codes for 64
cycles and the loop has run 512 more cycles in lock, so that at a low G the
integrator has settled to within a tenth of a code, the gain passes run
with the loop still closed on the safe gains. Two dithers add to the fine
code: a slow square wave whose halves last 12, 14, 16 and 18 cycles in
pairs, and a fast one that alternates every cycle. Over each slow half the
phase moves by G times the sum of the fine codes that reached the DAC in
it, whatever the loop added, so the readings at the ends of the halves and
the fine codes give Q = 1 / (2 G') over 64 halves, with G' less than G by
the DAC lag's 2 lambda / 15 (lambda taken as 0.16, the middle of the
corners' 0.13 to 0.21). Because no leg runs open, the ring's flicker FM
enters only as noise that the loop holds down. Three passes run, the first
sized for G = 0.6 and each later one from the Q before it, for a swing near
five TDC steps, growing at most fourfold a pass. The fast dither's
response over the last two passes gives p G, p being the part of an
alternating code that the lag passes to the phase. Kp = 0.17 / G and Ki =
0.01 / G are loaded. The fine code then carries a dither of 0.5 / G codes
that alternates every cycle for 2048 cycles. Its correlations with the
error and with the fine code on the DAC give p G K, and with p G from the
gain passes the near-lock gains alpha / (G K) and beta / (G K) follow
(held to between a quarter of the step's gains and the step's). The window
runs three times, each on the gains of the one before. The gates then open
in phase order once the error has held the lock window for 8 cycles. A G outside 0.04 to 0.6, a band search that finds no
band, or a lock that does not come within 8191 cycles sets cal_fail, parks
the DCO in the nearest band and keeps the gates closed until a reset or a
recalibration command. Every later relock has the same timeout: a relock on
the retained codes that runs out reruns the cold start. A recalibration
command is held until the sequencer reaches lock or cal_fail.

The plot shows a cold start at tt with N = 6 in the logic bench of the
clean-clone CI run of d876b09 (RTL around the bench's plant): the band
search from band 31, the fine search, the restart, the three gain passes
with the loop closed, the three dither windows on the threshold and the
gates opening.

.. image:: plots/cold_start.png

The table gives the cold start's steps in reference cycles. The totals are
those of the logic bench, whose plant is built from the corners' dco, tdc
and loop bench results.

================================= =============================================
Step                              Reference cycles
================================= =============================================
Reset synchroniser                2
Bias wait                         6144 (the vbn line settles in 44 us at most)
Band search                       136 a band, from band 31 to the chosen band
Band check at 12.5 % or 87.5 %    136
Fine search                       5200 (10 windows of 520)
Aligned restart                   4 (2 clamped, release, arbiter release)
First lock                        65 or more, then 512 of settling
Loop gain passes                  3 of about 1000, and some 34 for the divisions
Threshold gain                    3 windows of 2064, and some 36 for each division
Gates open                        8 or more in the lock window
Whole cold start                  24,200 to 26,100 in the logic bench's lock cases
================================= =============================================

The standby request is synchronised to the reference clock. Entry freezes
the integrator and clears gate_en, so each gate closes on its own low
phase. Two cycles after gate_st reports every gate closed, the ring is
clamped, the divider held and the DAC leg switched off. On release the DAC
leg is switched on, and the ring restarts on the next reference edge with
the retained codes. The loop closes two cycles later, and the gates open
once the error has held the lock window, two TDC steps either side of the
threshold, for 8 cycles. The lock monitor's 64-cycle hold then selects the
near-lock gains. In standby the filtered vbn line keeps its charge behind
two off switches. The p switch's drain on the line leaks 0.84 pA into it at
125 C, so the line rises by 28.6 uV a millisecond at ss_hot and the ring by
0.005 % a millisecond, 0.51 % over 100 ms of standby, which the relock after
100 ms of standby takes within 0.57 us (section 8,
doc/failures/dco_bias_cold_start_line.rst). At 27 C and -40 C the rise is
under 0.1 uV a millisecond.

================================= =============================================
Standby step                      Reference cycles
================================= =============================================
Request synchroniser              2
Gates closing, gate_st seen       3 to 4
Clamp after gates closed          2, the ring register one more
Release synchroniser              2
DAC leg on to the restart         20
Restart and arbiter release       2
Loop closed to gates open         8 or more in the lock window (section 11)
================================= =============================================

A lost reference is seen by the watchdog on the divider clock after four
divider periods with no reference edge. The watchdog itself sets a hold
flop, which loads the rounded integrator into the fine register without a
clock (holdover) and clears the locked pin at once. The sequencer, filter
and lock monitor take the hold through a second flop on the reference clock,
since the watchdog can fire after a short gap has ended. The gates stay
open in holdover, and the lost state never opens them. Once the reference has been back for 16 cycles, the gates
close, the ring restarts aligned with the held codes, and the gates open
again after lock. A standby request in holdover is taken by the divider
domain, which closes the gates and clamps the ring. The watchdog and that
path are cleared once the sequencer holds the ring stopped, and the hold is
let go then, before the aligned restart. A standby exit or a
reference return before the calibration has finished reruns the cold start.
When the request is released with no reference, a wake flag reaches the
ref_lost pin through an RC delay longer than an ordinary wake (150 ns in the
logic bench).

Every control that reaches an analog pin (band, fine, n_sel, dco_en, dac_en,
div_rst, tdc_clr, gate_en and gate_clr) is a flop, loaded from the
sequencer's next state, and bias_en is tied high. Reset clears gate_en at
once. The ring is clamped only once gate_st reports
every gate closed, and the gates are cleared while it is clamped, so no
short pulse leaves the IP. The logic bench's reset test, from power-up with
the gate latches open or closed and with either clock, both or neither
running, leaves no output unknown.

In the manual mode (CONFIG bit 5) the controller skips the calibration:
after the bias wait it restarts the ring aligned with the BAND and FINE
codes, closes the loop with the register gains and opens the gates three
cycles after the first fine update. The loop bench runs this mode.

11 Sequence timing
------------------

The table gives the sequences' times in reference cycles from the logic
bench in the clean-clone CI run of d876b09: the RTL around the phase-domain plant built
from the corners' schematic bench results, at tt and N = 8 unless the row
says otherwise. Each figure names its case. Cycles are counted by a poll
once a reference period. Lock here is the lock monitor's 64-cycle hold;
the gates open earlier, once the error has held the lock window for 8
cycles (section 8 gives that time after a standby exit).

============================= ===================================== ========= ======================
Sequence                      From and to                           Cycles    Case
============================= ===================================== ========= ======================
Cold start, N = 6             N written to calibrated, gates open   24,255    lock_n6_tt
Cold start, all lock cases    the same, N = 5 to 8, G 0.045 to 0.55 24,255 to lock cases
                              with and without the ring's flicker   26,031
Standby entry                 request to ring clamped               8         standby_exit
Standby exit                  release to lock, gates open           122       standby_exit
Standby exit in holdover      release to lock, gates open           124       standby_in_holdover
Loss of reference             last edge to ref_lost                 7         holdover_return
Reference return              first edge to lock, gates open,       125       holdover_return
                              worst of four phases
Gap of 3 to 7 periods         gap to lock, gates open, worst of 20  189       holdover_short_gaps
Band table -20 % in standby   release to the cold start             8,218     standby_band_down
                              release to lock, gates open           34,276    standby_band_down
Band table +20 % in standby   release to lock on the retained band  637       standby_band_up
============================= ===================================== ========= ======================

12 Open items
-------------

The figures above come from schematics. The DCO core is not drawn yet, so no
figure is from an extracted layout. The standby, power and flow rows have no
bench yet. The model's binding rows are met at every CI corner on both
seeds that CI runs, and were on all eight of ``make seeds`` on fd4d07d,
with the controller calibrating around the plant with the ring's flicker
FM. The bandwidth spread over those eight seeds by more than its 10 %
margins allow (3.18 MHz at tt on one seed); CI's two seeds meet the margin
on this design, and the eight-seed run has not been repeated. At the ss
crossings the bandwidth reads 10.4 to 12.8 MHz, since the dither reads the
threshold's gain low where the phase noise is small against the TDC step
(doc/failures/near_gains_pass_through.rst). The model's limit cycle with the measured
carries is 27.4 ps against 20, set by the high G of the ff crossings and
the carry's phase step (doc/failures/dco_dac_carry_loop.rst). The DCO's
device noise at the ff crossings is 12.11 and 12.06 ps in squares against
the plan's 11.2, with the 14 ps jitter row met. The phase spacing over the
30-sample mismatch run meets its row on the present draws (3.57 degrees)
and missed it on earlier ones (4.44 degrees), and the first inverter of
each clock gate cannot grow further without taking the ss_hot top band
under 880 MHz (doc/failures/clk_quadrature_mismatch.rst).
The drift allowance is missed at ss with low resistance and capacitance,
125 C and 1.71 V (-0.61 %), where the ring's tails run in triode and the
ring follows the supply (doc/failures/dco_drift_ss_low_rc.rst). Every open
item is listed with its reason in ``signoff/pending``.
