================================
orpfe recording channel
================================

1. Description
==============

orpfe is one neural-recording front-end channel on IHP SG13G2. It amplifies
the electrode signal by 40 dB, or 46 dB with the gain pin high, onto a
shared 10 pF test bus. One control voltage sets the low cut-off. A test
mode isolates the electrode and injects a known charge, so that a
production tester can check the gain path of every channel.

The channel is built from sg13_lv devices. The thick-oxide (sg13_hv)
devices listed below are the exceptions, placed where the gate current or
the leakage of an lv device would exceed the current that a node carries.

=====  ============================  ==========================================
Block  Devices                       Reason for thick oxide
=====  ============================  ==========================================
gcr    xsk, xsr                      Return sink and source on x. An lv
                                     device would draw gate current from a
                                     node held by about 1e11 to 1e13 Ohm.
gcr    xfo                           Gate follower of the source. Its larger
                                     Vsg lets the source gate reach vdd, which
                                     turns the source off.
gcr    xpas, xpbs, xpao, xpbo        Integrator input pairs. Their gates sit
                                     on nodes held by the input
                                     pseudo-resistors, which carry
                                     femtoamperes.
gcr    xras, xrbs, xrao, xrbo,       Integrator input pseudo-resistors, the
       xfa, xfr, xka, xkr            diodes that set their gates and the
                                     diodes' sinks. lv devices of this length
                                     tunnel about 0.2 pA through the gate at
                                     ff and 70 C, more than their channel
                                     current.
gcr    xbps, xbpo                    Start-up bypass switches, on the same
                                     femtoampere nodes.
prs    xsk1, xsk2                    Follower sinks. An lv device leaks about
                                     1 nA at Vgs = 0 at ff and 70 C, more than
                                     the currents of the lowest setting.
vctl   xnd, xno, xskr                Reference diodes and replica sink. At
                                     the low end of the control range their
                                     currents are below lv leakage when hot.
=====  ============================  ==========================================

2. Block diagram
================

The electrode signal passes an isolation gate, a capacitive-feedback
preamplifier with a gain of 100, a non-inverting second stage with a gain
of 1 or 2, and a unity-gain buffer that drives the bus. The channel logic
(chanctl) drives the five control pins through the kit's standard-cell
buffers.

::

   e_in --[TG, iso]-- in --||C1 300u--+-- x --(-)pre_ota--+-- pre_out --(+)s2_ota--+-- s2_out --(+)buf--+-- out
          rb to vref -+               |       (+)vref      |                        |                    |   10 pF bus
   pulse --[selector, inj_en]--||Cinj  +--||C2 3u-----------+        C3, C4, gain    +    en              +
                                      +--[prs: pseudo-resistors, level shifters, vcb from vctl]
                                      +--[gcr: sink and source on x, integrators on pre_out, settle]

   clk rst_n sdi load --[chanctl]-- sdo
                            +-- en gain iso inj_en settle --[sg13g2_buf_1 x 5]-- channel pins

3. Pins
=======

The channel's analog pins are listed below. Its digital inputs are active
high at vdd levels and are driven by chanctl.

=========  =========  ===================================================
Pin        Type       Function
=========  =========  ===================================================
vdd, vss   supply     1.08 to 1.32 V
e_in       input      electrode
out        output     test bus; high impedance when en is low
vref       input      reference, vdd/2
vc         input      low cut-off control
ibias      input      bias current, 1 uA drawn from vdd
pulse      input      test pulse, 200 mV to vss
iso        digital    electrode isolated when high
inj_en     digital    injection capacitor driven from pulse when high
gain       digital    gain 46 dB when high, 40 dB when low
en         digital    buffer enabled when high
settle     digital    start-up: fast return servo while high
=========  =========  ===================================================

The tester reaches the logic through the pins below. Inputs are sampled
on the rising edge of clk.

=========  =========  ===================================================
Pin        Type       Function
=========  =========  ===================================================
clk        input      tester clock, at most 20 MHz, stopped between uses
rst_n      input      asynchronous reset, active low
sdi        input      serial data, first bit en
load       input      copies the shift register to the active register
sdo        output     last bit of the shift register, to the next sdi
=========  =========  ===================================================

4. Operating conditions
=======================

The channel is specified over the whole of the range below, on every
process.

======================  ==================  ========
Parameter               Range               Unit
======================  ==================  ========
vdd                     1.08 to 1.32        V
Temperature             0 to 70             C
vref                    vdd/2               V
ibias                   1.0                 uA
vc                      0 to 0.3            V
Electrode               10 kOhm + 1 nF      
Bus load                10                  pF
======================  ==================  ========

The sign-off runs at five corners, tt (1.2 V, 27 C), slow (ss, 1.08 V,
70 C), fast (ff, 1.32 V, 0 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot
(ff, 1.32 V, 70 C), and at two crossings, the fast process at 1.08 V with
vref at 0.54 V and 70 C, and the typical process at 70 C. Any figure not
yet met over this range is listed in the section "What is not met yet".

5. Start-up sequence
====================

The preamplifier's gate-current return is a slow loop in record mode.
While settle is high, its integrators' input resistors are bypassed and
each integrator drives its return device as an amplifier with a gain of
about 20 to 60, at the same supply current as in record mode. The return
then finds its current within milliseconds, with a loop margin of at
least 55 deg over the whole operating range (Section 6). A release
before it has settled leaves the return a step that it recovers from
only over seconds, so the sequence below holds settle for 100 ms. chanctl
holds settle high while rst_n is low and drops it at the first rising
clock edge after rst_n rises, so the tester sets the settle time by the
length of the reset.

1. Raise vdd, vref and ibias together (the verified ramp is 1 ms), with
   rst_n low.
2. Hold rst_n low until at least 100 ms after vdd is within its range.
3. Release rst_n and run the clock. settle falls at the first rising edge,
   and reset has left record mode with the bus released (en, gain, test,
   iso and inj_en low).
4. Load en high (Section 10). The bus is within 50 mV of vref within
   1000 ms of power-on (row startup), at the lowest setting with the gain
   pin low.

Hold rst_n low again for 100 ms after anything that disturbs the return,
such as a large step at the electrode or a change of vc, and load the
register again afterwards. After a change of vc the resting integrator
would otherwise wake at the slew that its input pseudo-resistor allows,
which takes seconds at the lowest setting.

The startup row runs this sequence with settle driven from a source
through 1 kOhm. The test-mode transient (Section 9) runs it with chanctl
driving settle, up to the load of test mode.

.. image:: startup_tt.png

6. Characteristics
==================

The figures come from the sign-off run of ``bash .ci/run`` on a fresh
clone on 2026-12-26 (started 04:18, 18 minutes), at 1 kHz with 1 mV in,
vc at 0 V (the lowest setting) and the gain pin low unless a row says
otherwise. Every transistor figure is simulated with the drawn core
extracted and the other blocks as schematics with estimated wire loads;
the rows marked "model" come from the channel model with its parameters
from block runs of the same netlist at the same corner. The first table
gives the five sign-off corners: tt (1.2 V, 27 C), slow (ss, 1.08 V,
70 C), fast (ff, 1.32 V, 0 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot
(ff, 1.32 V, 70 C). A mark * stands on a row that misses its limit at
that corner, and is listed in Section 12.

=====================================  ============  ======  ======  ======  =========  ========
Parameter                              Limit         tt      slow    fast    slow_cold  fast_hot
=====================================  ============  ======  ======  ======  =========  ========
Midband gain (dB)                      39 to 41      39.32   39.22   39.39   39.27      39.34
Midband gain, gain high (dB)           45 to 47      45.35   45.25   45.42   45.30      45.36
Input-referred noise, 10 Hz-10 kHz     at most 8     6.62    6.85    7.78    5.66       9.73*
(uV rms)
Low cut-off, vc = 0 V (Hz)             at most 5     2.46    1.74    2.41    1.99       0.94
Low cut-off, vc = 0.3 V (Hz)           at least 200  290     229     358     272        321
High cut-off, gain low (kHz)           at least 7    78      61      95      86         80
High cut-off, gain high (kHz)          at least 7    78      58      95      60         80
Peaking over midband (dB)              at most 1     0.01    0.01    0.01    0.01       0.00
Test step error, with chanctl (%)      within 3      -1.45   -1.44   -1.67   -1.43      -1.39
iso after the record load (mV)         at most 100   0.00    0.00    0.00    0.00       0.00
Return margin, settle low (deg)        at least 55   84.2    86.9    86.0    74.9       84.5
Return margin, settle high (deg)       at least 55   74.6    77.4    72.8    73.5       63.1
Supply power, bias included (uW)       at most 35    20.4
Transient gain, gain low (dB)          39 to 41      39.35   39.23   39.39   39.27      39.40
Transient gain, gain high (dB)         45 to 47      45.38   45.25   45.42   45.30      45.40
Start-up to within 50 mV (ms)          at most 1000  1.99    0.46    0.94    6.32       1850*
=====================================  ============  ======  ======  ======  =========  ========

The channel model (orpfe/model.py) is compared with the transistors at
every corner in the same run. Its parameters come from block runs of the
core, the pseudo-resistor, the return, stage two with the buffer and the
injector, and the transistors' figures from the channel's own .noise and
AC runs in the same bench.

=====================================  ============  ======  ======  ======  =========  ========
Parameter                              Limit         tt      slow    fast    slow_cold  fast_hot
=====================================  ============  ======  ======  ======  =========  ========
Noise, model (uV rms)                                6.61    6.83    7.76    5.73       9.62
Noise, transistors (uV rms)                          6.62    6.85    7.78    5.66       9.73
Model noise error (%)                  within 15     -0.07   -0.27   -0.31   1.10       -1.15
Midband gain, model (dB)                             39.32   39.22   39.39   39.28      39.34
Low cut-off, vc = 0 V, model (Hz)                    2.45    1.74    2.42    2.03       0.93
High cut-off, model (kHz)                            77.4    59.5    96.0    82.4       83.5
=====================================  ============  ======  ======  ======  =========  ========

The channel logic is judged at one corner for its simulation and at the
slow and fast Liberty corners of the kit for its timing, in the same run.

=====================================  ============  ==========================
Parameter                              Limit         Value
=====================================  ============  ==========================
Testbench failures (RTL, Icarus)       0             0
Unknown outputs after reset (RTL)      0             0
Setup slack, slow and fast (ns)        at least 0    38.94 (slow)
Hold slack, slow and fast (ns)         at least 0    0.135 (fast)
Detailed-route violations              0             0
=====================================  ============  ==========================

The specification's range also holds the crossings between the corners.
The second table gives the two where the return once failed, from the
same run.

=====================================  ============  =================  =========
Parameter                              Limit         ff, 1.08 V,        tt, 70 C
                                                     vref 0.54 V, 70 C
=====================================  ============  =================  =========
Midband gain (dB)                      39 to 41      39.31              39.28
Input-referred noise (uV rms)          at most 8     9.57*              7.59
Low cut-off, vc = 0 V (Hz)             at most 5     0.89
Low cut-off, vc = 0.3 V (Hz)           at least 200  297
High cut-off, gain low (kHz)           at least 7    75                 73
Peaking over midband (dB)              at most 1     0.01               0.01
Return margin, settle low (deg)        at least 55   84.0               87.8
Return margin, settle high (deg)       at least 55   67.1
=====================================  ============  =================  =========

The return's margin with settle low is the worse of the two ends of the
vc range. At vc = 0.3 V the feedback pair carries the net current inside
the return's band at every corner, both integrators rest and the loop
gain stays below one, so that margin is the low end's. With settle high
(start-up, Section 5) the margin is taken at vc = 0 V, and it is 75.3 deg
at tt, 1.32 V, 70 C. The preamplifier's own loop margin is 122.3 to
131.7 deg at tt, slow, fast and slow_cold and 95.9 deg at fast_hot. The
mismatch rows (30 samples at each corner, every one with its operating
point) gave pre_out offsets of -34.2 to -23.6 mV at tt, slow, fast and
slow_cold and +7.2 to +14.7 mV at fast_hot, and gains of 39.19 to
39.40 dB.

The gain and the input-referred noise density at tt are drawn below from
the same run by tools/plots.py.

.. image:: gain_tt.png

.. image:: noise_tt.png

7. Control range
================

One vc range, 0 to 0.3 V, serves every corner. These figures hold with
the gain pin low. With the gain pin high, stage two's shelf element sets
the low cut-off when warm, and at vc = 0 V it lies above 5 Hz on the
fast process from room temperature up and on the typical process at 70
C. The low cut-off follows from a replica of one pseudo-resistor half
held at a reference current that vc steers, so it does not depend on the
thresholds. The channel benches read 1.74 to 2.46 Hz at vc = 0 V and 228
to 359 Hz at 0.3 V at the five corners (Section 6). Between the ends the
table and the figure give the channel model's low cut-off, from block
runs at each setting of vc (make records, 2026-12-25 from 14:34,
doc/records). At fast_hot and vc = 0.2 V the model's fit of the return
failed and the record holds no value there.

========  ======  ======  ======  =========  ========
vc (V)    tt      slow    fast    slow_cold  fast_hot
========  ======  ======  ======  =========  ========
0.00      2.46    1.74    2.42    2.03       0.938
0.05      13.5    8.65    19.4    14.5       9.73
0.10      59.1    33.4    93.4    70.2       49.7
0.15      164     97.9    246     200        145
0.20      257     180     336     276        no value
0.25      287     224     357     294        305
0.30      294     238     360     298        322
========  ======  ======  ======  =========  ========

At vc = 0 V the model agrees with the channel benches within 2 % at every
corner. At 0.3 V it agrees within 1.2 % at tt, fast and fast_hot and reads
4.2 % high at slow and 9.4 % high at slow_cold. The low end must be exactly
0 V, where 10 mV of vc moves the resistance by about 35 %. Above 0.3 V the
resistance stays at its high-end value.

.. image:: cutoff_vc.png

8. Input and electrodes
=======================

In record mode the electrode sees the isolation gate (at most 13 kOhm on)
in series with C1, 300 units or 75.5 pF, to the preamplifier's virtual
ground, with about 0.9 pF of wiring and plate parasitics at node in and
the bias element (about 2e10 Ohm at tt) to vref. The input impedance is
therefore about 2.1 MOhm at 1 kHz and 210 MOhm at 10 Hz. The electrode's
series capacitance Ce and C1 divide the signal, so the gain falls by
20 log10((Ce + Cin)/Ce) with Cin the total input capacitance. The table
gives the loss from this divider alone for Cin = 76.4 pF, computed from
the drawn units and the extracted parasitics of the core. The bench's
electrode of 1 nF is included in every figure of Section 6.

===================  ===============
Electrode Ce         Gain loss (dB)
===================  ===============
10 nF                0.07
1 nF (bench)         0.64
470 pF               1.31
220 pF               2.59
100 pF               4.93
===================  ===============

The electrode's series resistance adds only its thermal noise: 10 kOhm
gives 1.3 uV rms from 10 Hz to 10 kHz at 27 C, which the noise figures
of Section 6 include.

9. Test mode
============

The tester checks a channel by injecting the charge of one capacitor unit
(Cinj) into the preamplifier, whose feedback capacitor is three units (C2).
The expected step on the bus is Vpulse Cinj/C2 times the stage-two gain,
that is 66.7 mV for a 200 mV pulse at gain low. chanctl keeps the order
of the two switches: when test is loaded, iso is asserted at once and
inj_en eight clock cycles later, and when test is cleared, inj_en falls
at once and iso is released eight cycles later. inj_en moves the
capacitor's plate from vss to the pulse pin while the electrode is
isolated, so the bus first steps down by the expected value and the pulse
edge brings it back.

1. With the channel in record mode and the bus enabled, hold pulse at
   200 mV.
2. Shift in en high, gain low and test high, and load them (Section 10).
   Run the clock for at least 9 more cycles, so that inj_en rises.
3. Wait at least 200 us for the bus to settle. The verified sequence
   waits 300 us from the load.
4. Drive pulse from 200 mV to vss with an edge of 100 ns.
5. Average the bus over the 100 us before the edge, in two halves, and
   carry the line through the two averages to the edge. Read the bus 20 us
   and 60 us after the edge and carry the line through the two readings
   back to the edge. The step is the difference at the edge.
6. Compare the step with Vpulse Cinj/C2, 66.7 mV; the channel passes
   within 3 %.
7. Shift in en high, gain low and test low, and load them. inj_en falls at
   that edge. Run the clock for at least 10 more cycles, so that iso is
   released, then stop it.

The test-mode transient (bench step, rows test_step and test_iso_released)
runs exactly this sequence from power-on at every corner, with chanctl in
Icarus driving the five control pins through sg13g2_buf_1 cells, the
clock stopped exactly 10 cycles after the last load, and iso read at the
channel pin 50 us later. At gain high the same pulse would take the bus
133 mV below its record level, beyond the linear range of stage two, so
the procedure is verified at gain low only.

A longer wait between iso and the pulse is judged at the test-mode
operating point rather than in a transient (row test_step_wait), because a
transient cannot resolve node in over seconds.

.. image:: step_tt.png

10. Channel logic
=================

chanctl is a synchronous block clocked by the tester. While load is low,
every rising clock edge shifts sdi into a 3-bit shift register, whose
last bit drives sdo, so channels can be chained. A clock edge with load
high copies the shift register into the active register and does not
shift. The first bit shifted in lands in en.

==========  =====  ===========================================================
Bit         Name   Function when set
==========  =====  ===========================================================
2 (first)   en     buffer drives the bus
1           gain   stage two at gain 2 (46 dB in all)
0 (last)    test   test mode: electrode isolated, injection enabled
==========  =====  ===========================================================

For a chain of N channels, shift 3N bits, the last channel's first, then
give one clock with load high. The timing is given below in clock cycles
of the tester's clock.

===========================================  ===========================
Event                                        Timing
===========================================  ===========================
iso rises after a load that sets test        the load edge
inj_en rises after a load that sets test     8 cycles after the load
inj_en falls after a load that clears test   the load edge
iso falls after a load that clears test      8 cycles after the load
settle falls after rst_n rises               the first rising edge
Clock after a load that clears test          at least 10 cycles
Clock period                                 at least 50 ns
===========================================  ===========================

Reset clears every flop, the shift register and the guard counter
included, and gives record mode with the bus released. Every output comes
from a flop, so the control pins do not glitch while the clock runs. The
clock may stop at any time after the last required cycle. Its edges must
be clean: a clock input that dwells between the logic levels can clock
the shift register twice.

The block is checked in three ways (Section 6): a self-checking testbench
against a reference model in Icarus (random and directed loads, the daisy
chain, the order of iso and inj_en in both directions, reset during a
sequence and the clock stopped 10 cycles after a load that clears test),
a reset test that starts from unknown inputs and fails on any unknown
output, and the kit's stock OpenROAD flow with the slow and fast Liberty
and a 5 % derate.

11. Layout
==========

The preamplifier core (OTA, pseudo-resistors, level shifters, C1, C2 and
Cinj) is drawn by layout/pre_core.tcl from the kit's Magic generators and
occupies 301 x 434 um, most of it the 20 x 20 capacitor array with its
dummy ring. The gate-current return, the control block, stage two, the
buffer and the injector are not drawn yet and are simulated as schematics
with estimated wire loads.

chanctl is placed and routed by the kit's stock OpenROAD flow on a
100 x 100 um die with a core of 59.5 x 60.5 um, in which its cells take
987 um2. With the clock running at 20 MHz the flow's power report gives
about 20 uW at the slow corner, and the leakage of the stopped block is
about 56 nW there.

.. image:: pre_core_layout.png

12. What is not met yet
=======================

The rows below miss their limits somewhere in the operating range, or
have no figure there, in the run of Section 6. Each stands in the
project's pending list with its reason, and the design notes give the
attempts.

* Noise at fast_hot, 9.73 uV, and at ff, 1.08 V, 70 C, 9.57 uV, against
  8 uV. Most of it is the shot noise of the gate current that the input
  device's x-side fingers tunnel to their drains and sources. On the
  fast process the noise also exceeds 8 uV from room temperature up; it
  is met at 0 C.
* Start-up at fast_hot: after settle falls the bus rises to +67.7 mV and
  stays out of the 50 mV band for the rest of the 1.85 s run.
* The bus drifts by 81 to 259 mV over 2 s at rest in the transient
  (row quiet), against 1 mV, and at slow_cold that run stops at 0.68 s
  with a time step too small.
* After a change of vc a resting integrator of the return wakes slowly;
  hold rst_n low for 100 ms after a change of vc (Section 5).
* The overload and gain-switch rows are not built yet.
