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

2. Pins
=======

The channel's pins are listed below. Digital inputs are active high at vdd
levels.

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

3. Operating conditions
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

4. Start-up sequence
====================

The preamplifier's gate-current return is a slow loop. While settle is
high its integrators run as fast gm-C stages and slew to the return
current at about 17 V/s, at the same supply current as in record mode. At
the slow process they need several tens of milliseconds to settle, and a
release before they have settled leaves the return a step that it
recovers from only over seconds (row startup missed at slow_cold with
20 ms of settle, met with 100 ms).

1. Raise vdd, vref and ibias together (the verified ramp is 1 ms).
2. Hold settle high from power-on until at least 100 ms after vdd is within
   its range, then drive it low with an edge of 100 ns or less.
3. The bus is within 50 mV of vref within 1000 ms of power-on (row
   startup), at the lowest setting with the gain pin low.

Raise settle again for 100 ms after anything that disturbs the return: a
large step at the electrode, or a change of vc. After a change of vc the
resting integrator would otherwise wake at the slew that its input
pseudo-resistor allows, which takes seconds at the lowest setting.

5. Characteristics
==================

The figures come from the sign-off run of ``bash .ci/run`` on a fresh
clone on 2026-12-25 (started 09:14, 30 minutes), with the drawn core extracted and the
other blocks as schematics, at 1 kHz with 1 mV in, vc at 0 V (the lowest
setting) and the gain pin low unless a row says otherwise. The first table
gives the five sign-off corners: tt (1.2 V, 27 C), slow (ss, 1.08 V,
70 C), fast (ff, 1.32 V, 0 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot
(ff, 1.32 V, 70 C). A mark * stands on a row that misses its limit at
that corner, and is listed in Section 10. The start-up row comes from a
second run on a fresh clone (started 10:10, 34 minutes), made after the
start-up sequence's settle time went from 20 to 100 ms; every other row
of that run equals the first's.

=====================================  ============  ======  ======  ======  =========  ========
Parameter                              Limit         tt      slow    fast    slow_cold  fast_hot
=====================================  ============  ======  ======  ======  =========  ========
Midband gain (dB)                      39 to 41      39.32   39.22   39.39   39.27      39.34
Midband gain, gain high (dB)           45 to 47      45.35   45.25   45.42   45.30      45.36
Input-referred noise, 10 Hz-10 kHz     at most 8     6.61    6.85    7.78    5.66       9.73*
(uV rms)
Low cut-off, vc = 0 V (Hz)             at most 5     2.46    1.74    2.41    1.99       0.95
Low cut-off, vc = 0.3 V (Hz)           at least 200  290     228     359     273        322
High cut-off, gain low (kHz)           at least 7    78      61      96      86         80
High cut-off, gain high (kHz)          at least 7    78      58      96      60         80
Peaking over midband (dB)              at most 1     0.01    0.01    0.01    0.01       0.00
Test step error (%)                    within 3      -1.53   -1.50   -1.67   -1.45      -1.49
Return loop margin, worse end (deg)    at least 55   84.3    86.9    86.0    74.9       84.2
Supply power, bias included (uW)       at most 35    20.4
Transient gain, gain low (dB)          39 to 41      39.35   39.23   39.39   39.27      39.40
Transient gain, gain high (dB)         45 to 47      45.38   45.25   45.42   45.30      45.40
Start-up to within 50 mV (ms)          at most 1000  6.0     13.4    0.96    13.6       1850*
=====================================  ============  ======  ======  ======  =========  ========

The specification's range also holds the crossings between the corners.
The second table gives the two where the return once failed, from the
same run.

=====================================  ============  =================  =========
Parameter                              Limit         ff, 1.08 V,        tt, 70 C
                                                     vref 0.54 V, 70 C
=====================================  ============  =================  =========
Midband gain (dB)                      39 to 41      39.31              39.28
Input-referred noise (uV rms)          at most 8     9.57*              7.59
Low cut-off, vc = 0 V (Hz)             at most 5     0.90
Low cut-off, vc = 0.3 V (Hz)           at least 200  297
High cut-off, gain low (kHz)           at least 7    75                 73
Peaking over midband (dB)              at most 1     0.01               0.01
Return loop margin, worse end (deg)    at least 55   83.9               87.7
=====================================  ============  =================  =========

At vc = 0.3 V the feedback pair carries the net current inside the
return's band at every corner, both integrators rest and the loop gain
stays below one, so the margin in the table is the low end's. The
preamplifier's own loop margin is 122.4 to 131.5 deg at tt, slow, fast
and slow_cold and 95.9 deg at fast_hot. The mismatch rows (30 samples at
each corner, every one with its operating point) gave pre_out offsets of
-34.4 to -23.7 mV at tt, slow, fast and slow_cold and +13.0 to +18.6 mV
at fast_hot, and gains of 39.19 to 39.40 dB.

The gain and the input-referred noise density at tt are drawn below from
the same run by tools/plots.py.

.. image:: gain_tt.png

.. image:: noise_tt.png

6. Control range
================

One vc range serves every corner. The low cut-off follows from a replica of
one pseudo-resistor half held at a reference current that vc steers, so it
does not depend on the thresholds. The table gives the pseudo-resistance
at tt from the review deck prs_rf and the low cut-off with the 750 fF
feedback capacitor.

========  ===============  ===============
vc (V)    Rf (Ohm)         fl (Hz)
========  ===============  ===============
0         6.65e10          3.2
0.05      1.30e10          16
0.0875    4.24e9           50
0.10      3.04e9           70
0.15      1.13e9           188
0.30      6.68e8           317
========  ===============  ===============

The low end must be exactly 0 V, where 10 mV of vc moves the resistance by
about 35 %. Above 0.3 V the resistance stays at its high-end value.

7. Test mode
============

The tester checks a channel by injecting the charge of one capacitor unit
(Cinj) into the preamplifier, whose feedback capacitor is three units (C2).
The expected step on the bus is Vpulse Cinj/C2 times the stage-two gain,
that is 66.7 mV at gain low and 133 mV at gain high for a 200 mV pulse.

1. With the channel in record mode and the bus enabled, hold pulse at
   200 mV.
2. Assert inj_en, so that the injection capacitor's plate follows pulse.
3. Assert iso, which disconnects the electrode.
4. Drive pulse from 200 mV to vss with an edge of 100 ns. The verified
   sequence pulses 0.7 ms after iso.
5. Average the bus over the 100 us before the edge, in two halves, and
   carry the line through the two averages to the edge. Read the bus 20 us
   and 60 us after the edge and carry the line through the two readings
   back to the edge. The step is the difference at the edge.
6. Compare the step with the expected value; the channel passes within 3 %.
7. Release iso and inj_en to return to record mode.

A longer wait between iso and the pulse is judged at the test-mode
operating point rather than in a transient (row test_step_wait), because a
transient cannot resolve node in over seconds.

8. Control logic
================

The channel logic that will drive iso, inj_en and gain from a serial load
is not built yet. Its clock runs only while a channel is loaded or tested.
After a load that clears the test mode, the clock must run for at least 10
more cycles, so that iso is released; the logic's bench will stop the clock
exactly then and check that iso is low.

9. Layout
=========

The preamplifier core (OTA, pseudo-resistors, level shifters, C1, C2 and
Cinj) is drawn by layout/pre_core.tcl from the kit's Magic generators and
occupies 301 x 434 um, most of it the 20 x 20 capacitor array with its
dummy ring. The gate-current return, the control block, stage two, the
buffer and the injector are not drawn yet and are simulated as schematics
with estimated wire loads.

.. image:: pre_core_layout.png

10. What is not met yet
=======================

The rows below miss their limits somewhere in the operating range, or
have no figure there, in the run of Section 5. Each stands in the
project's pending list with its reason, and the design notes give the
attempts.

* Noise at fast_hot, 9.73 uV, and at ff, 1.08 V, 70 C, 9.57 uV, against
  8 uV. Most of it is the shot noise of the gate current that the input
  device's x-side fingers tunnel to their drains and sources.
* Start-up at fast_hot: after settle falls the bus rises to +67.7 mV and
  stays out of the 50 mV band for the rest of the 1.85 s run.
* The bus drifts by 82 to 253 mV over 2 s at rest in the transient
  (row quiet), against 1 mV, and at slow_cold that run stops at 1.96 s
  with a time step too small.
* After a change of vc a resting integrator of the return wakes slowly;
  raise settle for 100 ms after a change of vc (Section 4).
* The behavioural model, the channel logic with its flow, and the
  overload and gain-switch rows are not built yet.
