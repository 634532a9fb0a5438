================================
orpfe design notes
================================

These notes keep each design failure met while building the channel, with
its cause and its fix. Figures name the run that produced them: a bench run
is ``make sim BENCH=... CORNER=...``, a review run is ``make review``, and
the sign-off run is the one that ``bash .ci/run`` makes.

1. Gate current at the preamplifier input
=========================================

1.1 Candidate input devices
---------------------------

The review deck gate_current biases single PMOS devices at 3 uA with the
gate at vref and sweeps the drain, which is the folding node. Positive
currents flow out of the gate into x. The figures below are from
``make review CORNER=tt``.

========================  ================  ================
Device (W/L, um)          folding at 0.2 V  folding at 0.3 V
========================  ================  ================
200/2, 20 fingers         15.9 pA           23.1 pA
400/1, 40 fingers         -3.7 pA           10.6 pA
100/4, 10 fingers         55.4 pA           59.1 pA
1000/1, 100 fingers       -31.4 pA          4.7 pA
========================  ================  ================

The 200/2 pair was kept. Its net current stays positive over the folding
range, so a sink alone can return it, and its shot noise referred through
C1 is among the lowest for 400 um2 of gate. At the lowest setting the
pseudo-resistors carry under 1 pA, so every one of these currents rails
pre_out without a return.

1.2 Return schemes
------------------

Three return schemes were tried. The third is the design.

1. An lv NMOS sink driven by the servo. It leaks about 37 pA at Vgs = 0,
   more than the current to be returned, so the servo cannot turn it off.
2. An lv PMOS sink (well at vdd) driven by a PI servo on pre_out. At tt
   pre_out settled 19.5 mV above vref and fl_lowest was 2.88 Hz
   (``make sim BENCH=fl``). At slow_cold the operating point ran away below
   about 45 C in a temperature sweep of the pre_core review deck, for two
   causes given in 1.3.
3. A thick-oxide PMOS sink (sg13_hv_pmos, 10/2 um, well on x) and a servo
   input resistor sized for its gate current. pre_core_op gives pre_out
   3.0 mV above vref at tt, 19.3 pA from the input device into x against
   20.2 pA sunk, 0.02 pA in the pseudo-resistors, and fl_lowest is 2.78 Hz
   in the sign-off run. Under mismatch at tt pre_out stays within -18.5 to
   +17.1 mV over 30 samples.

1.3 Every pseudo-resistor node carries a gate
---------------------------------------------

A pseudo-resistor pair carries at most about 2kT/q divided by its
resistance, and its resistance at slow_cold is about 40 times the typical
value. Two nodes of the servo failed this at slow_cold.

* The servo's inverting input vn is held by rin. The input device xmn draws
  13.8 fA at ss and 0 C, while rin (0.15/2 um pairs) carried 3.2 fA. rin is
  now 1/1 um (2.7e10 Ohm at tt, 43 fA at ss and 0 C). The same change
  removed 14 mV of pre_out offset at tt.
* The sink's gate vg is held by rs. The lv sink drew 4.9 fA at ss and 0 C,
  and -109 fA at ff and 0 C, against well under 1 fA that rs carries. The
  sink is now thick oxide, which draws no gate current, and its well sits
  on x so that vg stays between 0.18 and 0.6 V over the corners.

Raising rin lowered the servo's proportional gain from 2 to 14, which gave
5.6 dB of peaking at 2.2 Hz at slow. rs was made seven times longer
(0.15/112 um) to restore the loop gain. At tt the response at the lowest
setting now has no peak above its 1 kHz gain (fl bench in the sign-off
run); slow waits for its operating point.

The servo's loop gain is the sink's transconductance times the
pseudo-resistance, so it grows as vc falls. At fast the low cut-off at
vc = 0.15 V is 35.6 Hz. A low end of vc = 0.08 V brings it to 3.99 Hz
there (``make sim BENCH=fl CORNER=fast`` with the benches' vcv changed),
but gives 7.5 dB of peaking at 1 Hz at tt, so the lower end waits for a
slower servo.

2. Preamplifier OTA
===================

* Open-loop gain. A plain folded cascode gave 61 to 64 dB, well short of the
  88 dB that the test-step budget needs. Regulated cascodes on both folded
  branches give about 84 dB, and the step error is -0.50 % at tt.
* Headroom at slow_cold. In the temperature sweep the node o1 (the PMOS
  mirror's gate) fell to within 0.18 V of the folding node. The mirror went
  from W/L = 16/4 to 32/2 at the same area, which raised o1 by 60 mV.

3. Noise
========

The noise row took four attempts.

1. First cut: 16.2 uV at tt.
2. Source degeneration of the NMOS sinks and the PMOS mirror, lower folded
   currents, and a 2 um2 lv sink on x: 9.41 uV at tt (``make sim
   BENCH=noise``).
3. Thick-oxide sink and the resistor change of 1.3: 8.60 uV at tt.
4. Folding sinks of 28/8 um (16 times the area at the same W/L) with
   boosters run at 1 uA: 7.87 uV at tt and 7.65 uV at fast in the sign-off
   run.

The fourth change was found by replacing the folding sinks with ideal
current sources, which lowered the core's noise from 8.54 to 7.60 uV. The
larger sinks alone gave 8.05 uV, but their drain capacitance slowed the
regulated cascodes' boosters, and the test step read -3.2 % from the slow
settling tail. Boosters at four times their current (4/4 um NMOS, 4/2 um
PMOS loads) remove the tail (-0.50 % at tt) for 1.2 uW more.

Below 100 Hz the input-referred density falls as 1/f from 1.9 uV per root
Hz at 10 Hz, the shape of a current noise into x integrated on C1.
pre_core_op lists the two lines of it: 4.0 uV from the shot noise of the
input device's gate-current components (35 pA at the source, -16 pA at the
drain) and 2.6 uV from the 20 pA sink. The core alone gives 7.83 uV at tt.

4. Operating point
==================

* The transient fallback. ngspice's last resort after a failed operating
  point is a 10 us transient, which leaves the servo's nodes at their
  starting values. Benches read gain_hi of -62 dB and a transient gain of
  -118 dB from such points before this was found. Every bench now switches
  the fallback off (``optran 1 0 1 0 0 0``), so a failed operating point
  stops the run.
* Starting values. Newton iteration from generic starting values, source
  stepping and gmin stepping all fail on the servo's exponential, and the
  plan allows no gmin stepping, rshunt or gshunt. tools/nodesets.py writes
  starting values from the typical solution, moved with the gain pin and
  the control voltage, and each analysis starts from a fresh circuit so that
  it meets the point that the deck checked. With these, every bench
  converges at tt and fast, all 30 mismatch samples of the ac bench at tt,
  and 29 of 30 of the fl50 bench (sample 28 finds no operating point).
  These counts hold for the committed starting values. Because an
  operating point is resolved only to about 1 mV at the pseudo-resistor
  nodes, running tools/nodesets.py again lands on values that differ by
  up to 1 mV; one such set lost ac sample 22 and kept fl50 whole. The
  committed set is the tool's output from the present circuits, kept
  because it converges on every sample of the binding mismatch rows.
* rs as two series pairs added three nodes held by 1e13 Ohm and no current;
  Newton then failed at tt from any starting value. rs is one long pair.
* With the sink drawn as two fingers the transient stopped at the test
  pulse's edge (time step too small); one finger runs.
* A settling transient at slow, started from the typical values on the
  servo's nodes only, stops at its first time point with the bias block's
  rhigh resistor in place, and runs to 84 s with an ideal resistor there;
  both end at a time step too small on node ibias. This is where the corner
  work resumes.
* Two further failures of the tool were met. A DC sweep of the gain pin,
  meant to walk the solution to gain high, failed at its first point
  although the same operating point converged, so the other settings come
  from 20 ms transients after the control moves. A deck whose gain pin
  rises during an 80 s transient (s2_op) stopped at the edge with a time
  step too small; the pin is now high from the start.
* Open: at slow and slow_cold no operating point is found from the typical
  starting values. The point exists: from hand-picked starting values
  pre_core_op converged at slow_cold with pre_out 5.2 mV above vref, 12.3 pA
  from the input device and 12.4 pA sunk, vg at 0.18 V. That run predates
  the longer rs and the larger folding sinks, and has not been repeated.

* Transient precision. In test mode, with iso high from the operating
  point, pre_out moves at -43 V/s from the first time step, which is about
  20 pA into node in, while the same point solved as DC holds in at -4 mV
  from vref. The drift changes with the largest time step (0.5 us: -43 V/s,
  0.2 us: -10 V/s, 0.1 us: +2.7 V/s, 0.025 us: -42 V/s) and does not move
  with chgtol or abstol, and tighter reltol and vntol stop the operating
  point from converging. It is the solver's resolution of pA at node in,
  which also carries the 201 top-plate resistors of 55 mOhm, not a current
  of the circuit. The step row depends on it: over the same time steps the
  step error read -2.65, -1.14, -0.45, -1.03 and -2.58 % while the baseline
  was the average of the 100 us before the edge. The baseline is now the
  line through the averages of the window's two halves, carried to the
  edge, and the same records read -0.53, -0.65, -0.66, -0.63 and -0.48 %.
  The second
  review's case 3 (a wait after iso) cannot be judged by a transient at
  this resolution; inj_op judges it at DC.

5. Measurement
==============

* The step's baseline was first the average over the 100 us before the
  edge, so a drift running through the edge counted as step by 50 us of
  drift (2.2 % at the drift of Section 4). It is now carried to the edge,
  and a test with a 43 V/s drift holds it.

* Band edges were first read against the gain at 1 kHz. A response whose
  cut-off lies near 1 kHz was then judged against a gain it had already
  lost, and a 300 Hz cut-off read as 276 Hz. The edges are now read 3 dB
  below the peak of the response, and a test holds it.

6. Gate-current return, second design
=====================================

The first return (a PI servo with a proportional gain of 14 behind an rs,
cs low-pass of about 350 s) had two integrators around the crossing, so
its loop rang with periods near 20 s, and it needed 30 to 100 s to start.
The return is now a unity-gain PI stage whose output reaches the sink's
gate through an attenuator (rs, cc = 68 fF, cs = 20 pF). Above 1/(rs cc)
the attenuator passes 1/300 of the servo's output, so the loop crosses
with one integrator. A start-up pin (settle) turns the servo into a gm-C
integrator into cs with a zero from rz, bypasses rs and parks the PI input
at vref, so the sink finds the gate current within milliseconds and cf
already holds the integral state when settle falls.

* The first cut of the settle mode only bypassed rs. pre_out then came back
  at the slew of the PI integrator through ri (a saturated pseudo-resistor
  pair, about 1 V/s), 250 ms at tt, because cf had to charge to vg - vref
  through ri. Parking vn at vref and using cs as the integrating capacitor
  removed the wait (startup bench, settled in 2 ms at tt).
* The loop gain of the return is measured by benches/pm_ret.sp, broken in
  series with the sink's gate (``make sim BENCH=pm_ret CORNER=tt``):
  79 degrees with the crossing at 0.32 Hz at vc = 0 V, and 93 degrees at
  8 mHz at vc = 0.3 V.
* The thick-oxide sink is kept. An lv sink on x draws gate current into
  vg, which rs cannot carry at slow_cold (Section 1.3), and an lv NMOS sink
  leaks tens of pA at Vgs = 0. The datasheet states the exception.

7. Operating points from a power-on run
=======================================

Newton iteration from generic starting values fails on the return's
exponential sink at every corner, and the typical solution moved along the
rails did not serve the slow corners. Every channel deck now powers the
channel up from zero (uic, supplies ramped over 1 ms, settle high to
21 ms, 25 ms in all) and starts its operating point from the node voltages
at the end of that run, at its own corner and mismatch sample
(benches/power_on.inc and benches/nodesets.inc, written by
tools/nodesets.py). No gmin stepping, rshunt or gshunt is used. Failures
met on the way:

* ngspice applies nodesets at the start of a uic transient too. Nodesets
  at their final values made the power-on run stop with a time step too
  small at 1.3 ms, so every starting value is a parameter that is 0 during
  the power-on run.
* ngspice joins every .nodeset line into one, which fails as a syntax
  error past about 6000 characters (113 nodes failed, 104 ran). Controls,
  inverters and resistor-chain taps are left out, which leaves 72 nodes.
* The pulse pin at 200 mV from t = 0, with the supplies still at zero,
  left the slow_cold power-on unsettled (x at 0.48 V, vg at 0.86 V). The
  pulse pin now follows the supply ramp.
* The electrode's sine running during the power-on run gave starting
  values taken mid-swing, and the transient benches then found no
  operating point. The sine is off in that run.
* The extracted core keeps its inner net names with '_' for the
  hierarchy, so the starting values of the core's inner nodes use those
  names, and the channel decks no longer run on the schematic core.
* At slow_cold the operating point then still failed after a good
  power-on run, with Newton going to NaN on every node. Attempts that did
  not help: the servo's nodes alone from the run, every named node from
  the run, abstol of 1e-13, 1e-14 and 1e-16 (the last makes the power-on
  run take over 8 minutes), itl1 of 20000, a 200 ms power-on run, and the
  sink's gate or vcb held by sources. Bisection on single blocks found
  three causes. The ten-device stack of the control's bias output had been
  left out of the starting values as a resistor chain, and a stack of four
  or more NMOS devices started at 0 V sends the first Newton step out of
  range. C1's 300 top-plate resistors (55 mOhm each) on node in, which is
  held by about 1e11 Ohm at slow_cold, put that row of the matrix below
  double precision; a toy deck gave 31 % error for 300 units against 8 %
  for 200. C3's ten top plates on y, held at gain high by the 3e12 Ohm
  shelf pair, did the same. The stack keeps its starting values, and C1
  and C3 are turned round so that their top plates sit on x and vref. C1's
  bottom-plate parasitic (about 0.6 pF to vss) now loads node in.
* The layout's rppd chains of the PMOS mirror were drawn over the
  substrate, so their extracted body was vss instead of the schematic's
  vdd, and at slow every segment warned of its maximum voltage. They now
  sit in an n-well tied to vdd. LVS does not compare resistor bodies.

8. Solver resolution in long transients
=======================================

The quiet run (benches/quiet.sp) starts at the operating point with no
input and runs for 2 s. At tt the bus moved by 36.5 mV within 34 ms and
came back over 0.5 s (``make sim BENCH=quiet CORNER=tt`` with a 5 ms
maximum step), and by 91 mV with a 20 ms maximum step. Both come from
ngspice's default abstol of 1 pA: the operating point satisfies KCL at x
only to about 1 pA, which C2 integrates at 1.3 V/s until the servo takes
it out. With abstol at 1e-14 or 1e-15 the operating point converged but a
0.2 s transient did not finish in 10 minutes. The loop itself is stable
by its measured margin (Section 6). The quiet row is unmet and listed.

9. Noise with C1 = 300 units
============================

C1 went from 200 to 300 units and C2 from 2 to 3, which lowers every
current noise into x, referred through C1, by a third. The noise bench
gives 6.46 uV at tt on the extracted core (``make sim BENCH=noise
CORNER=tt``), against 7.87 uV before. ngspice's noise summary splits it
into the return's devices (1.74 uV), the gate-current noise of every
device (1.23 uV), the rest of the core (5.89 uV, mostly the input pair's
flicker noise), the electrode (1.28 uV) and the rest of the channel
(0.93 uV). The electrode's 1 nF against the larger C1 costs 0.6 dB of
gain, which leaves 39.3 dB at tt.

10. Control range
=================

vc drove the follower sinks' gate directly, so the lowest setting moved
with the sink's threshold: 2.8 Hz at tt and 35.6 Hz at fast for the same
vc. The control block (circuits/vctl.sp) now holds a 64-unit replica of
one pseudo-resistor half at a reference current that vc steers from 1/100
of a 5 nA tail (vc = 0 V) to the whole tail (0.25 V and above), and the
resistance follows from 2kT/q over the unit current. The review deck
prs_rf (``python3 tools/review.py --corner CORNER prs_rf``) gave the
following, with C2 at its corner.

==========  =============  ===============  =============
Corner      fl at 0 V      fl at 0.0875 V   fl at 0.3 V
==========  =============  ===============  =============
tt          3.17 Hz        49.7 Hz          315 Hz
slow        2.08 Hz        28.0 Hz          249 Hz
fast        3.00 Hz        78.2 Hz          389 Hz
slow_cold   3.18 Hz        60.1 Hz          308 Hz
==========  =============  ===============  =============

* A thin-oxide follower sink leaked about 1 nA at Vgs = 0 at ff and 70 C,
  which held the resistance below the low end; the sinks are thick oxide.
* A single long device for the 25 nA bias output moved from 40 to 62 nA
  over the corners; ten units in series hold 24.3 to 25.8 nA.
* The low end must be exactly 0 V: near it 10 mV of vc moves the
  resistance by about 35 %.
* Under mismatch (30 fixed seeds, MOS only, in a copy of the review deck
  outside the project) the 50 Hz setting spreads by 7.9 % sigma.
* Crossings run with copies of prs_rf outside the project: ff at 1.08 V and
  70 C gives 0.99 Hz (bcs) at the low end and 290 Hz at the high end; ss
  with bcs passives at 0 C gives the worst low end, 4.04 Hz; slow gives
  the worst high end, 249 Hz. At ff, 1.08 V and 70 C the low end is 3.2
  times the typical resistance, from about 40 pA of gate current in the
  replica, which raises the return's loop gain there.

11. Drawn core
==============

layout/pre_core.tcl draws the core from the kit's Magic generators and
reads every size from the schematic files when it runs, so a resized
device needs no edit of the script. ``signoff run signoff/pre_core.toml``
gave DRC zero, an LVS match and the planted fault caught by lvs; the core
is 301 x 434 um.

* Magic's bent rppd leaves its last segment open when the segment count is
  even. Resistors are drawn as b + 1 straight segments of 5.41 um in
  series (28.82 kOhm against 28.85 kOhm for the bent device).
* The first extraction had 11.6 fF from in to pre_out, where pre_out ran
  on TopMetal2 over the in plates of the array. In test mode node in
  floats on C1, so that capacitance adds to C2 and moves the test step by
  about 1.5 %. x to pre_out outside C2 was 2.05 fF, mostly the fringe of
  the C2 plates.
* inj ran on Metal4 under the C1 plates on x, 12.65 fF from inj to x,
  which adds about 5 % to Cinj. Cinj's plate also coupled 1.47 fF to x
  through the 1 um gaps to the C2 plates beside it.
* Fixes: C2 and Cinj in one centre row with vss dummies around them,
  pre_out and inj led out over a column of vss dummies, vss Metal5 strips
  in the gaps beside Cinj, and TopMetal1 cover of 20 % on the plates. From
  ``signoff extract signoff/pre_core.toml pre_core`` after the last change
  (wiring capacitance only, the cap_cmim devices apart): in to pre_out
  0.049 fF, x to pre_out outside C2 0.606 fF, in to inj outside Cinj
  0.169 fF, inj to x 0.035 fF. ``signoff run signoff/pre_core.toml`` gave
  SIGNOFF PASS with the planted C1 fault caught by lvs.

12. Regression after C1 was turned round
========================================

The causes were found and mended later (Section 13).

The last whole sign-off run, after C1 and C3 were turned round and the
core redrawn, gave correct AC figures at every corner but two regressions
in transients. The whole-channel transient gain fell to 38.45 dB at tt
(37.18 dB at fast) against 39.3 dB from the ac bench, where it had read
39.28 dB at tt before. The start-up bench stopped with a time step too
small at 1.85 s, where its sine starts, at tt, fast and slow_cold, and at
slow the bus left the 50 mV band until 1320 ms. Both point at the same
weakness as the quiet run (Section 8): the return's nodes are solved only
to ngspice's 1 pA, and node in now carries C1's bottom-plate parasitic.
A start-up run with the schematic core (``signoff sim signoff/orpfe.toml
startup --corner tt --schematic``) showed the bus locking at about
+360 mV once settle falls, and the same run with C1 turned back (top
plates on in) settled in 2.02 ms. Turning C1 round therefore causes the
start-up regression, although it is what lets the slow_cold operating
point converge. The next step is to find which part of the cap model's
orientation does it (its top-plate resistor or its bottom-plate
parasitic on x) and to give node in a better-conditioned path instead.
The start-up bench's maximum step is now 50 us, so that it runs through
the sine's start and prints its figure.

13. Capacitor arrays, solver tolerance and the settle-mode zero
===============================================================

The regression of Section 12 had two causes, both found with hand-run
copies of the start-up deck at tt (schematic core, 8 to 60 ms runs).

Capacitor arrays. The kit's cap_cmim is a 55 mOhm resistor in series with
the capacitance, so every unit adds a node. With C1 as 300 units and cs as
80, the settle-mode balance of the sink moved with the time step: vg
settled at 0.300 V with a 20 us maximum step and at 0.348 V with 50 us,
which is 54 pA against 17 pA through the sink, while a DC sweep of the
sink puts the gate current (about 20 pA) at 0.34 V. With one ideal
capacitor each, or one cap_cmim instance with m = 300 and m = 80, vg
settled at 0.341 V at either step. C1 as one instance of 300, however,
lost the operating point at slow_cold (source stepping failed in the ac
deck), where 300 units had converged. As 30 instances of 10 both hold: vg
settled at 0.3429 V (20 us) and 0.3422 V (50 us), and the ac deck at
slow_cold found its point with pre_out 5.0 mV from vref. C1 is now 30
instances of m = 10, C2, cs and cf one instance each. The layout script
still draws every unit, LVS merges them, and make layout writes the
extraction merged the same way (tools/merge_caps.py, runs of at most 10
units) that both configurations simulate. One mismatch draw for every 10
units overstates the spread of C1 and C2, which moves the gain by less
than 0.01 dB.

Current tolerance. With C1 merged into one instance, its 0.18 mOhm resistor sits on x, and
the rounding of its two node voltages is about 0.6 pA of current, which
fails ngspice's 1 pA tolerance of the devices on x at almost every Newton
step: 16 iterations a time point after settle falls, and 6 minutes for
0.4 s of the start-up run. With abstol at 10 pA for transients the same
run took a quarter of the time, and vg in start-up (0.3390 V against
0.3391 V) and the bus at 0.1 s (0.6075 V both) were unchanged. Turning C1
round again (resistor on in) is as fast, but it brings back the failing
operating point at slow_cold. Transients now run at 10 pA; operating
points keep 1 pA.

Settle-mode zero. The start-up loop has two integrators, C2 and cs, and
the old rz (680 kOhm of rppd) put their zero at 74 krad/s, far above the
crossing, as the review's case 8 said. Ideal resistors in the schematic
run gave ringing of vg by 10 mV at 5 MOhm and a clean settle at 15 MOhm
(tt, slow, fast, slow_cold, 50 us maximum step). An NMOS chain in triode
for 15 MOhm failed: the gate current of 96 um2 of thin oxide at 1.2 V is
32 nA, which held cs's plate at 0.24 V, and the release then dropped vg by
0.23 V. The servo's tail now gets 1 uA more in start-up (switched off by
settle), ten times the gm, so rz can be 5 MOhm of rhigh (3.7 to 7.3 MOhm
over corners and temperature). In the hand runs vg settled within 2 to
10 ms at every corner and stayed within 0.2 mV at release.

Operating points away from the power-on state. At slow_cold the fl deck's
point at vc = 0.3 V and tran_hi's point at the high gain did not converge
from the low end's power-on state moved by the typical shifts. The
fixture now takes the power-on run's gain and control voltage from g_on
and vc_on, and the starting values move by (gsel - g_on) and
(vcv - vc_on). fl powers up at 0.3 V and takes the 0 V point from there
(``make sim BENCH=fl CORNER=slow_cold``: 3.52 Hz and 317 Hz), and tran_hi
powers up at the high gain.

14. Sign-off time, the quiet row and the crossings
==================================================

Sign-off time. The whole run of 10:17 took 36 minutes; a hand-run copy of
the tran deck at tt showed why. Its 6 ms run after the operating point
had 5461 time points, 4455 of them in the first millisecond: the points of
the power-on ramp (tools/ramp.py, one a microsecond) are breakpoints of
every transient, flat or not. The ramp is now delayed past 1000 s when
rsel = 0 (a PWL delay), and the same 1 ms of the tran deck took 208
points. Each factorisation of those transients took 28 ms against 0.3 ms
in the power-on run: with the default pivtol of 1e-13 the sparse solver
refused, at the operating point, the diagonal pivots of the nodes held
only by fA conductances and chose an ordering with heavy fill-in. With
pivtol 1e-20 the factor time of that millisecond fell from 13.3 s to
0.13 s and the figures stayed (``make sim`` at tt: gain 39.315 dB, noise
6.507 uV, step -1.552 %, tran 39.333 dB, against 39.32, 6.51, -1.54 and
39.33 in the run of 10:17). As an option of every run, however, it cost
robustness in the CI run on a fresh clone (2026-12-24, 15:40, 16.5
minutes in all): the operating point of pm_ret at slow_cold and of 11 of
120 mismatch samples failed, and the step deck's transient stopped at the
pulse edge at slow_cold. Hand-run copies of those decks passed with the
default pivtol, or with 1e-15, and failed with 1e-16 and 1e-17, while
the transients were fast only from 1e-16 down. pivtol is now 1e-20 in
the long transients that follow an operating point (tran, tran_hi, quiet,
power), set just before them, and the default everywhere else; the step
deck keeps the default too (211 s at slow_cold). KLU was faster still in
the transients but took six times the Newton iterations in the power-on run, and breaks
.noise (tool notes), so the default solver stays. A ramp of 200 points
made the power-on run four times shorter, but the operating point after
it failed at slow_cold with the high gain (tran_hi); 333 and 500 points
passed there, and the ramp keeps its 1000 points.

Mismatch at every corner. The ac deck's full sweeps of both gains cost
about 25 s a sample once the power-on run is done. The mismatch rows now
read the mm bench: the same power-on run and operating point (pre_out
offset) and a sweep from 500 Hz to 2 kHz at the low gain. Two samples at
slow, fast and slow_cold by ``signoff sim ... mm --samples 2``: offsets
5.3 to 10.7 mV, gains 39.229 to 39.399 dB. In the CI run of 15:40 the
operating point failed in 4 slow and 7 slow_cold samples. Three attempts,
each a hand-run copy of the failing samples' decks: (1) the default
pivtol brought back 3 slow_cold samples; (2) a power-on run of 0.3 s in
place of 25 ms left slow_cold sample 11 settled (pre_out 0.8 mV from
vref, vg 0.19 V) and its operating point still failed, while slow sample
3 ended with pre_out 403 mV above vref, the return no longer holding x,
as at ff and 70 C below; (3) an iteration limit of 20000 in place of
1000 brought every slow_cold sample back (offsets -5.6 to 12.5 mV), at up
to 210 s a sample, and left slow samples 3, 10 and 29 without a point
(sample 23 ran for 16 minutes and was stopped); 5000 iterations were
enough for the slowest slow_cold samples (11, 13, 26) and bound a failing
slow sample to about 90 s. The fixture now allows 5000 iterations. At
slow, a few mismatch samples lose the balance at x, the same failure as at ff and 70 C; the rows are
listed.

Quiet, fourth attempt. With the factorisation fast, the quiet transient at
tt was run with abstol 1e-12, 1e-13 and 1e-14 (hand-run copies of the
signoff deck): the bus moved 124, 119 and 131 mV, against 130.5 mV at
1e-11. A 20 ms copy that saved the inner nodes shows how it starts: the
bus, pre_out and the servo's nodes ramp together at 4 mV/ms from the first
step, while x and in stay within 3 uV. 4 mV/ms on C2 is 3 pA into x, so
the transient starts from an operating point whose balance at x is off by
pA. An operating point with reltol 1e-5 and vntol 1e-7 found no point at
all (source stepping failed), so the point is as good as double precision
allows with the 55 mOhm plate resistors and the fA conductances in one
matrix. The row stays unmet with its best figure.

Crossings. ``make crossings`` (2026-12-24, 16:51 to 17:01) ran every
review deck at ff, 1.08 V, 70 C, at ss with bcs passives (1.08 V, 70 C) and at ff with wcs passives
(1.32 V, 0 C): every deck ran (bias, control range, injector, stage 2,
buffer). prs_rf gave fl at vc = 0 of 0.99, 2.53 and 2.58 Hz, and fl at
0.3 V of 290, 292 and 341 Hz. The target now also runs the channel's
pm_ret and fl at ff, 1.08 V, 70 C: fl_lowest 7.54 Hz (against 5),
fl_highest 321 Hz, and the return's margin at vc = 0 V -25.6 deg with its
crossing at 8.4 Hz: the loop is unstable there. At tt and 70 C
(``signoff sim ... pm_ret --corner tt --at temp=70``) the margin is
29.4 deg at 2.3 Hz, and at ff, 1.32 V, 70 C the return cannot hold x
(pre_out 400 mV above vref at the operating point). The loop gain read
from the same runs explains it: at tt and 27 C it falls as one integrator
from 0.01 Hz to the crossing at 0.38 Hz; at 70 C its DC gain is 1.8 times as
high and its first pole four times higher, so it crosses near 2 Hz, where
x turns from the pseudo-resistor to C2 (the low cut-off, about 2 Hz at
vc = 0) and adds its own 90 degrees. Both pseudo-resistor pairs of the
servo, ri and rs, fall with temperature (the third review's case 7). The
new row pm_return_hot keeps the case in the sign-off (tt and fast at
70 C); the current-defined ri and rs are not built, and the row is
listed.

What a mend needs, from the same analysis (not built). The loop's
unity-gain frequency is gm of the sink times the pseudo-resistance times
the servo's integral gain, 1/(ri cf), times cc/cs above the filter's zero
1/(rs cc). ri and rs are diode-connected pairs whose resistance falls
tens of times from 27 C to 70 C, so both the integral gain and the zero
move up to the crossing. An ri built like the pseudo-resistors (gates
level-shifted by followers biased from vcb, the followers driven from
vref, so that no follower gate lands on the servo's input) would track
the pseudo-resistance and hold the crossing near gm/(2 pi cf) times
cc/cs at every vc and temperature. rs cannot track vc (its zero must
stay below the crossing at vc = 0.3 V as well), so it needs its own
fixed-current bias, and a defined rs of about 3e13 Ohm is a device some
600 um long whose well leaks into the filter's middle node when hot.
These are the next design steps of the return.

At ff, 1.32 V, 70 C the failure is of another kind (hand-run copy of the
pm_ret deck with the operating point printed): the sink is off (vg at
0.80 V, above x at 0.66 V), the servo's output sits at its rail
(1.25 V), pre_out is at 1.06 V and the pseudo-resistor carries 7.9 pA
from pre_out into x. x loses current there, which a sink cannot give
back. In each x-side input finger the gate-source and gate-drain
tunnelling currents have opposite signs (3.96 and -4.68 pA a finger),
and the return sees only their difference, 0.72 pA a finger, which
depends on the drain's voltage; which way that difference flows was read
from the node balance above, not from the model's sign convention. A
return that can also source
current into x is the other step that this corner needs.

15. Two-way gate-current return
===============================

x gains current at most corners and loses it at the fast process when
hot. An ideal return in place of gcr (a current source set until pre_out
sat at vref) needed -20.4 pA at tt, -11.0 at slow, -17.2 at fast,
-13.8 at tt and 70 C, -7.4 at tt, 1.32 V and 70 C and +33.6 pA at
fast_hot, where the x-side fingers' components are +114 and -152 pA. The
return now has a thick-oxide NMOS sink and a thick-oxide PMOS source on x,
each behind its own integrator on pre_out. The sink's integrator balances
at rl, 10 mV below vref, the source's at rh, 10 mV above, so one of them
rests at the rail that turns its device off and the other carries the net
current. The loop is one integrator and the low cut-off's pole. Below the
low cut-off its gain is gm of the active device times Rf over s ri cf, so
ri is a pseudo-resistor pair biased from the vcb sink's current, and its
resistance falls with vc and temperature as Rf does.

Failures met on the way:

* A tail boost in settle mode (300 nA more in both integrators) stepped
  pre_out by several mV at release through the input pair's Cgs. The boost
  is gone and settle mode runs at the normal tail current.
* With a 5 MOhm rz the settle-mode integrators slewed at the tail current
  and overshot; rz is 22 MOhm of rhigh with two clamp devices across it.
* The power-on run stopped with a time step too small at fast and 70 C
  after the supply ramp. The ramp now goes on in flat points every 5 us
  to 5 ms (tools/ramp.py), which carried the run through.
* With the input pseudo-resistors' wells on their middle node, a large
  error at pre_out forward-biased the vn-side junction when hot, and the
  operating point settled with pre_out 200 mV low. The wells sit on vref.
* At vc = 0.3 V the feedback pair carries the net current inside the
  15 mV band at most corners, both integrators rest at their rails and
  the loop gain stays below one at every frequency. The loop bench reads
  such an end as idle (margin 180 deg, crossing 0 Hz, idle flag 1) and
  prints it; a loop gain that reaches one only below the sweep fails.
* Every operating point at 70 C failed in the first Newton iteration
  (every node NaN), and at tt it converged in two iterations from the
  power-on state. Bisection by device group in hand-run copies of the ac
  deck found the input pseudo-resistors (lv PMOS 0.3/60, wells on vref):
  replaced by ideal resistors, or their follower sinks changed, the point
  converged; lengths of 6 and 8 um converged too, 10, 20 and 60 um did
  not. The points found with the shorter devices were wrong, however
  (pre_out 57 to 164 mV below vref, the same with pivtol 1e-15 and 1e-18,
  abstol 1e-15 and reltol 1e-4): single-device runs at those node
  voltages show why. At ff and 70 C each lv device of 0.3/6 um tunnels
  about 0.19 pA through its gate and leaks 13 to 73 fA into its well,
  more than its channel carries at a few tens of mV, so the middle node
  rises and ri no longer follows pre_out. A chain of ten 0.3/6 devices
  a side failed in the first iteration like the long device.
* ri is now thick oxide (sg13_hv_pmos, no gate tunnelling), with
  thick-oxide followers. Its resistance no longer follows the feedback
  pair's device exactly; the follower's width, the follower sink's width
  and ri's length set the ratio. With cf at 6 pF: ri 0.3/6 with 4.5/4.5
  followers crossed at 21.6 Hz (7.5 deg at tt); 0.3/24 with 20/1
  followers at 5.9 Hz (25.5 deg); 0.3/48 with 40/0.5 followers and sinks
  of half width at 1.64 Hz (59.6 deg at tt, 46.8 at tt and 70 C); 0.3/96
  with sinks of a quarter width at 0.55 Hz (78.8 deg at tt, 69.9 at tt
  and 70 C). These ran from the power-on state in a few iterations with
  pre_out in the band at tt, at 70 C and at fast_hot, but at slow the
  first iteration met a singular matrix and source stepping stalled at
  19 % of the supply: ri near 1e13 Ohm there is close to the solver's
  pivot tolerance. cf is now 24 pF and ri 0.3/24, a quarter of the
  resistance for the same time constant.
* A transmission gate in place of the hv NMOS bypass (to conduct at
  mid-rail at 1.08 V) put the PMOS's junctions, reverse-biased from its
  well at vdd, on vn: at fast_hot no operating point was found, and at
  ff, 1.08 V, 70 C pre_out sat 128 mV below vref. The bypass is now one
  thick-oxide PMOS whose well sits on vref, so its junctions carry almost
  no bias. Hand-run operating points with it: +9.0 mV at fast_hot,
  -26.8 mV at slow, -20.6 mV at ff, 1.08 V, 70 C.
* With the hv NMOS followers the thick-oxide ri tracked Rf over
  temperature (the crossing moved 8 % from 27 C to 70 C) but not over the
  process: at slow_cold, where the hv thresholds are highest, ri rose
  past 1e13 Ohm, and the operating point failed there (Newton from the
  power-on state and source stepping both, with pivtol 1e-13, 1e-14 and
  1e-15 and pivrel 1e-5). At tt with cf at 24 pF it took over 10 minutes.
  Each ri gate now hangs from a thick-oxide PMOS diode whose source is on
  pre_out (or vref) and whose current is the vcb sink's, equal to the
  feedback pair's follower sink. ri's Vsg is then the diode's, so ri
  carries a fixed fraction of the sink's current whatever the threshold,
  and its resistance is about n kT/q over that current. With the diode
  at ten times ri's W/L every operating point converged in a few
  iterations at all five corners and both crossings, pre_out in the band
  (-31.5 mV at slow_cold to +8.4 mV at fast_hot), but the loop crossed at
  2.5 to 13.7 Hz (11.5 deg at tt). Single-device runs with 10 pA in the
  diode showed why the next step did less than its ratio: ri's resistance
  follows the current closely over the corners (2.6e10 to 3.7e10 Ohm for
  a 0.3/3 diode at ss 0 C, tt and ff 70 C), but a short diode's threshold
  is lower, so a 3/1.2 diode gave 13 times ri, not 25. With the diode at
  30/2, sinks of a quarter width and ri of 0.3/60 the margin was 84 to
  89 deg at every corner and crossing, but the crossing fell to 0.025 Hz
  at tt and 70 C (a return time constant of 6 s) and the hot offsets grew
  to -37 mV. ri is now 0.3/24, and rl and rh sit 10 mV from vref in
  place of 15 mV. ``signoff sim`` of pm_ret (2026-12-25, 00:41) gave
  83.2 deg at 0.35 Hz at tt, 86.9 deg at 0.088 Hz at tt and 70 C,
  72.7 deg at 0.87 Hz at slow_cold and 86.1 deg at 0.13 Hz at slow, with
  pre_out 17 to 22 mV below vref; the rows of the CI run are in the
  README's results.
* The nodeset shifts for the vc = 0.3 V operating point are read from
  the typical run at both ends of the vc range (tools/nodesets.py). After
  the change of ri they were stale, and that operating point failed at
  tt, at slow and at tt, 1.08 V, 70 C. They are written again after every
  change of the circuits.
* At fast_hot the operating point at vc = 0.3 V is not found. There the
  feedback pair carries the net current inside the band (pre_out +3.4 mV
  from vref), the source integrator should rest at its upper rail, and
  Newton and source stepping both end with its output vbo near 0.46 V,
  moving between iterations (source stepping stopped at 99.5 % of the
  supply). Attempts: (1) starting values moved from the vc = 0 V point by
  the typical run's shifts; (2) a second power-on run at vc = 0.3 V
  before the operating point (benches/power_again.inc, now used by the
  fl and pm_ret benches), whose end still had the source integrator
  slewing towards its rail at release (vbo 0.44 V after 20 ms of settle
  with cf at 24 pF); (3) four times the tail current while settle is
  high, so that the integrators slew across their range within settle.
  The third made the typical operating point fail too, and at slow_cold
  it moved the bus by 140 mV within 200 ms of release (startup 830 ms),
  so it was taken out. A clamp that holds a resting integrator's output
  short of its device's turn-on (design review, Section 5, case 4)
  would give the solver a defined resting state and the return a fast
  wake; it is the next step and is not built.
* Three more attempts at that operating point, each on a hand-run copy of
  the pm_ret deck that ``signoff sim`` wrote at fast_hot (2026-12-25,
  02:00 to 03:30), changed only in its control lines: (4) the second
  power-on's end with the source integrator's output and gate set at its
  resting rail (vbo 1.30 V, vgo 1.32 V) as starting values; (5) gmin
  stepping (gminsteps 20) before source stepping; (6) continuation in vc
  from the converged vc = 0 V point, a DC sweep of vc in 5 mV steps. The
  first two ended where the signed-off run ends (source stepping stops at
  94 % of the supply with vbo near 0.59 V, moving between iterations).
  The sweep went smoothly to vc = 0.145 V, pre_out falling from +5.0 to
  +3.8 mV from vref and vbo staying near 0.43 V, and stopped at 0.15 V
  (too many iterations). Along the sweep the source integrator's output
  sat 0.3 V above its mirror's diode with its input 4.7 mV from rh: the
  integrator's amplifier has a gain of only about 60 there, because its
  thick-oxide input devices are 1 um long and their drain voltages differ
  by 0.3 V. The return's low end at fast_hot reads 85.2 deg at 0.079 Hz
  (low-end data of the CI run of 2026-12-25, 02:41, read with
  orpfe.measure). The high end stays unmeasured and listed.
* The fl deck now runs the low end first and writes it on its own, like
  pm_ret, so that fl_lowest can be read at fast_hot although the high
  end's operating point is not found there.
* The drawn core's own sign-off (its gain bench) still instanced the
  single-sided return's ports, so ngspice refused the deck at every
  corner in the CI run of 2026-12-25 02:41. The instance has the new
  ports, ``signoff sim`` of that bench gave 39.32 dB at tt, and a test now
  holds every deck's instances of the project's subcircuits to their port
  counts (it fails on the old line).
* In the same CI run the start-up row missed at slow and at fast_hot
  (1850 ms, the whole window): after settle falls the bus moves away from
  vref over about 300 ms, to -48.1 mV at slow and +67.7 mV at fast_hot,
  and then stays there to within 0.1 mV for 1.4 s. The single-sided
  return met the row (272 ms at slow). A node that holds still to 0.1 mV
  while its integrators see tens of millivolts of error points at the
  transient's current tolerance (10 pA, far above the femtoamperes
  through ri) rather than at the loop, the open question of the quiet
  row. No design attempt has been made on it yet.
* In the CI run of 2026-12-25 04:37, on an idle machine, pm_ret at fast
  did not finish within signoff's 30 minutes: after the second power-on
  its operating point at vc = 0.3 V was still in source stepping, with
  singular-matrix warnings on two nets of the extracted core. Its low end
  reads 84.9 deg at 0.25 Hz. The cause is not known yet; it is the same
  high-end point that fails at fast_hot, and no attempt has been made at
  fast itself.
* ``signoff sim`` of pm_ret at tt (2026-12-25 06:10) also ran the
  crossing's supply and temperature on the typical process (1.08 V, vref
  0.54 V, 70 C, not a row): there too the high end's operating point was
  not found after the second power-on, while tt gave 83.2 deg and tt at
  70 C 86.9 deg. The high-end point fails inside the range as well as at
  fast_hot; a row for it should come with its mend.

16. Noise at fast_hot
=====================

The CI run of 2026-12-25 (started 02:41) read 9.73 uV at fast_hot against
8 uV, with 7.75 uV at fast (0 C) and 6.85 uV at slow (70 C). The noise
bench's groups put 9.33 uV in the core, 1.42 uV in the return, 1.44 uV in
the gate-current shot noise that ngspice files as igig, 1.38 uV in the
electrode and 1.28 uV elsewhere. Read device by device from the noise
summary, two causes stand out:

* The two booster loads of the OTA's regulated cascodes (4/2 um lv PMOS
  at 1 uA, gate on ib) give 2.5 and 2.7 uV at fast_hot in flicker noise,
  against about 0.9 uV each at fast: hot, the folding node's resistance
  falls and more of the booster's load noise reaches the output.
* Each of the 20 x-side fingers of the input device tunnels through its
  gate to its drain and source (ngspice's igd and igs), and the shot noise
  of those currents gives about 6.3 uV at the input over the 20 fingers,
  more than their flicker (3.2 uV) and thermal noise (1.5 uV). ngspice
  files igd and igs under the device and not under igig, so the bench
  counts them in the core's group.

Attempts, each a hand-run noise deck at fast_hot that ``signoff sim``
wrote for a copy of the project with the change and the core drawn and
extracted again (2026-12-25, 03:50 to 04:25):

1. Booster loads of 8/4 um (four times the area, the same W/L): 9.22 uV.
2. Booster loads of 8/2 um over four rppd units each, to degenerate them
   as the mirror is: 22.1 uV. The units' drop starved the boosters, and
   the cascodes lost their regulation.

3. Both input devices at w=100u l=4u ng=10 in place of 200u/2u ng=20
   (2026-12-25 08:37 to 08:56, the return as in Section 17): 12.53 uV,
   and 12.74 uV at ff, 1.08 V, 70 C. The overlap tunnelling halves with
   the width, but at a quarter of the W/L the pair needs about 0.28 V of
   Vsg in place of 0.22 V to carry its current, its channel holds about
   four times the inversion charge, and the gate-to-channel tunnelling,
   which ngspice also books under igd and igs, rises about fourfold. The
   x-side shot noise stayed at 6.4 uV. The net gate current on x moved by
   about 100 pA, so at fast_hot the return's sink carried it in place of
   the source, and the return group rose from 1.4 to 6.4 uV. The pair's
   lower gm raised the booster loads' and the bias diode's share. At
   equal area a longer device does not help.

Neither of the first two is taken into the design: the first leaves the row missed and
changes the drawn core late in a session whose CI run takes two hours.
With the first attempt's boosters, all but the x-side tunnelling adds to
about 6.7 uV (7.4 uV in the design as it stands), so the row needs that
shot noise at or below 4.4 uV: half the x-side gate area, or an input
device that does not tunnel. The row stays listed with 9.73 uV.

17. The return's band, its slew and the power-on run
====================================================

The operating point at vc = 0.3 V that failed at fast_hot, at fast and at
tt, 1.08 V, 70 C (Section 15) failed for one cause. The run log of
``signoff sim`` of pm_ret at fast_hot (2026-12-25 07:44) ends with the
source integrator's output vbo moving by 1.5 mV between iterations while
its input sat 7 mV below rh. At that error an amplifier with a DC gain of
about 60 leaves its output 0.45 V above its balance, in its linear range,
so the output follows its input sixtyfold, and the input is held by
femtoamperes through ri, far below the solver's current tolerance. A
resting integrator has to see enough error to saturate.

* rl and rh of rhigh 0.5/122 um (20 mV from vref at tt) and tails of
  400 nA, so that settle slews cf at about 17 V/s: ``signoff sim`` of
  pm_ret (2026-12-25 08:03 to 08:30) gave 84.4 deg at 0.092 Hz at
  fast_hot, 86.1 deg at fast, 84.8 deg at tt, 87.8 deg at tt and 70 C,
  77.5 deg at slow_cold, 83.5 deg at ff, 1.08 V, 70 C and 87.2 deg at
  tt, 1.08 V, 70 C, each high end idle with both integrators at rest.
  The fast run took 4 minutes, where it had not finished in 30. fl at
  fast_hot read 0.947 Hz and 321 Hz, and startup at slow 14.5 ms, where
  it read 1850 ms before. The same band with 200 nA tails also found the
  point at fast_hot (84.2 deg).
* rhigh falls by 2300 ppm/K and spreads by 25 % over the process, so that
  band was 1.3 times wider at slow_cold and 0.7 times at fast_hot. The
  offset at slow_cold reached -41.6 mV, and 5 of the first 11 mismatch
  samples at slow_cold found no operating point (``signoff sim`` of mm,
  08:25 to 08:50). Hand-run copies of sample 3 separated the causes: it
  converged with the old band and 200 nA tails (-21.4 mV), failed with
  the wide band at either tail current, and converged with rl and rh of
  rppd 0.5/640 um at either tail current (-28.8 and -27.6 mV). rppd
  spreads by about 10 % over the corners and has a small temperature
  coefficient, so the band is now 15 to 18 mV at every corner. pm_ret at
  fast_hot with it: 84.2 deg, 83.9 deg at ff, 1.08 V, 70 C.

Start-up at fast_hot still misses. A copy of the start-up deck with the
return's nodes written out (2026-12-25 08:25, rhigh band) shows the
source integrator active in settle with pre_out at +10.7 mV. After
release pre_out rises at about 0.3 V/s, as if x received a net 0.25 pA,
to +68 mV, where the feedback pair carries the difference, and stays
there for over a second. ri's middle node stops 35 mV below pre_out, and
the integrator's input node moves by less than a millivolt in a second,
so the return recovers only at the femtoamperes that ri carries at the
lowest setting when hot. Attempts, each on a copy of the start-up deck at
fast_hot:

1. The band and tails above: 1850 ms.
2. The transient's current tolerance at 1e-12 in place of 1e-11: the same
   waveform to 0.5 mV, so not the solver's tolerance.
3. Settle held for 60 ms, then 100 ms, in place of 20: the bus settled at
   +10.3 and +12.0 mV before release and reached the same +67.7 mV
   plateau after it.
4. ri at half its length, twice its current, with cf at 24 pF or 48 pF
   (2026-12-25 10:00, settle 100 ms): the same plateau; with 24 pF the
   bus came back into the band at 1.59 s, with 48 pF not by 1.85 s.

A copy with settle at 100 ms and more nodes written out (10:07) shows
that after release the source's gate moves by less than 1 mV, the
integrator's input node not at all and x by less than 0.1 mV, while
pre_out ramps from +12.7 to +68.4 mV over 0.4 s. What changes at x by a
fraction of a picoampere at release is not found yet.

The CI run of 2026-12-25 09:14 (30 minutes) also missed start-up at
slow_cold (1850 ms, 845 ms in the run of 04:37): the bus fell to
-250 mV after release and was still at -85 mV at 1.84 s. At the slow
process when cold the 400 nA tails are starved and the integrators were
still slewing when settle fell at 20 ms, so shorting rz stepped the
sink's gate. Hand-run copies of that run's start-up decks with settle
held for 100 ms read 13.6 ms at slow_cold and 13.4 ms at slow (766 ms in
the run). The datasheet's start-up sequence now holds settle for 100 ms.

Every power-on run now follows a parabolic ramp, 1 - (1 - t/1 ms)^2,
with a point every 10 us and no flat points after it. The ramp of a point
every microsecond and flat points every 5 us to 5 ms took 8225 time
points in a 25 ms run, since every point of a PWL source is a breakpoint
and each restarts the step at a tenth. Failures met on the way:

* A straight ramp with a point every 10 us and no flat points (about 720
  time points) read the same operating point to 0.05 mV at slow_cold and
  fast_hot, but in the fast_hot mismatch run (2026-12-25 09:05) samples
  2, 3, 6 and 8 stopped at 'timestep too small' on ibias at 1.15 ms, just
  after the ramp's corner. The parabolic ramp meets 1 V with zero slope;
  those four samples and slow_cold sample 2 then converged in about 21 s
  each. Flat points every 5 or 20 us after the straight ramp also carried
  sample 2 through, in 44 and 24 s.
* A smooth ramp from a behavioural source, with no points at all, stopped
  at 'timestep too small' on ibias at 0.23 ms.

The power-on run now holds settle for 95 ms of 100 ms, in place of 20 of
25. Mismatch samples 2, 4 and 10 at slow_cold, which found no operating
point from the end of the short run (samples 4 and 10 since the first
two-way return), each converged from the long one in hand-run copies
(-29.6, -31.0 and -32.1 mV), in about 25 s for the whole sample. The
return's integrators were still moving at the short run's end.

18. The test mode with the channel logic
========================================

The test-mode transient (bench step) now runs the tester's whole
sequence with chanctl in Icarus under d_cosim: power-on with rst_n low,
release of reset after 100 ms, the load of test mode, the pulse, the load
of record mode and the clock stopped exactly 10 cycles after it. chanctl's
outputs reach the channel's pins through sg13g2_buf_1 cells as
transistors. No operating point is solved, because d_cosim runs Icarus
once: an ngspice ``op`` before the transient hung with no output, and a
``reset`` followed by a second analysis ended the run silently. The deck is
therefore one transient from zero supply (uic), and it takes about 42 s of
CPU at tt, against about 400 s for the former step bench, whose power-on
run, operating point and 1.3 ms transient it replaces.

Failures met on the way:

* The tester's inputs first passed adc bridges with in_low = 0.3 vdd and
  in_high = 0.7 vdd. Between the two the bridge sends x, and Icarus takes
  both 0 to x and x to 1 as rising edges, so each clock edge shifted the
  register twice. The load of record mode then read en low and released
  the bus (57 mV off after the load in the first run at tt by signoff
  sim, 2026-12-25).
  The bridges now switch at vdd/2.
* Icarus starts with every flop unknown, and a reset input held low from
  time zero is not an edge, so the logic stayed unknown. The tester's
  rst_n is high for the first 2 us, while the supply is still near zero,
  and falls then.
* chanctl asserts iso before inj_en, so the selector's move from vss to
  the pulse pin now lands on the isolated node in: the bus steps 67 mV
  down when inj_en rises and the pulse edge brings it back. The former
  bench raised inj_en first. The step reads -1.32 to -1.70 % at the five
  corners (runs by signoff sim, 2026-12-25 from 11:47), against -1.45 to
  -1.67 % with the former order.

The planted circuit fault was to draw C2 with four units. The layout
script then found too few places in its 20 x 20 array for 305 units
(297 places left for 300 C1 units) and stopped, which a fault run counts
as a crash, not a catch. C2 is now drawn with two units in the fault,
which the array holds; the gain rises to 42.8 dB at tt (signoff sim on a
patched copy, 2026-12-25 11:46) and row gain fails.

The CI run of 2026-12-25 13:18 took 35 minutes, over the aim of 30. Most
of its time goes to the power-on run behind each operating point, whose
cost is in loading the devices, and to the loop runs. The decks of the
mismatch rows (mm, fl50) and of the two loop margins (pm_pre, pm_ret)
were moved to KLU in place of Sparse, after copies of that run's decks
gave the same gains with KLU for slow_cold samples 2, 4 and 10, fast_hot
samples 2, 3, 6 and 8 and fast sample 14, the same fl50 figure for tt
sample 1, pm_pre at fast_hot within 0.01 deg and pm_ret at slow_cold
unchanged; a mismatch sample took 13 s against 16.6 s on an idle
machine. The next CI run (2026-12-25 14:54, 28 minutes, exit 2), where
the summed run times of mm fell from 4975 to 3154 s and of pm_pre from
864 to 263 s, showed more:

* pm_ret's operating point failed at tt, at slow_cold and at the fast
  crossing, and its margin at fast_hot read 78.8 deg against 84.2.
* Two fl50 samples at tt, sample 1 among them, found no operating point,
  so the stretch row fl_spread had 28 of its 30 samples.
* The mismatch rows passed every sample. The gains equal the Sparse run's
  to the printed digit, and the pre_out offsets moved by up to 0.56 mV.
* pm_pre at the five corners moved by at most 0.04 deg.

pm_ret and fl50 are back on Sparse; mm and pm_pre stay on KLU. The CI
run from 15:24 then took 24 minutes and exited 0, with the figures of
the KLU run for mm and pm_pre and of the Sparse runs for the rest. The
start-up deck keeps Sparse: with KLU its gain read 0.02 dB lower at tt
and fast_hot, a difference that was not traced. The noise decks keep
Sparse, which .noise needs.

19. The channel model
=====================

The model (orpfe/model.py) treats the preamplifier as a charge amplifier.
Node x carries C1 in series with the electrode, the isolation gate and
the shunt at node in, the OTA's own capacitance and conductance, and the
current noise of all that touches it: the input device's tunnelling shot
noise, the return's noise and the pseudo-resistor's. The feedback
admittance holds C2, the pseudo-resistance at the vc setting and the
return as a lossy integrator k/(s + pole). Stage two and the buffer enter
as their measured transfer. The command bench (orpfe/model_bench.py)
simulates each block through signoff's header and netlist at the corner,
seeded by the channel's operating point from the noise deck that it runs
beside them, and compares the model's integrated noise with that deck's.

The CI run of 2026-12-25 13:18 gave these figures, the model's beside the
transistors'.

=========  ==============  ==============  ============  ============
Corner     Noise (uV)      Gain (dB)       fl (Hz)       fh (kHz)
=========  ==============  ==============  ============  ============
tt         6.61 / 6.61     39.32 / 39.32   2.46 / 2.46   77.5 / 77.9
slow       6.83 / 6.85     39.22 / 39.22   1.74 / 1.75   59.6 / 60.8
fast       7.76 / 7.78     39.39 / 39.39   2.42 / 2.41   96.2 / 95.3
slow_cold  5.72 / 5.66     39.28 / 39.27   2.03 / 1.99   82.6 / 86.1
fast_hot   9.61 / 9.73     39.34 / 39.34   0.94 / 0.95   83.7 / 79.5
=========  ==============  ==============  ============  ============

Failures met on the way:

* With x held through 1 F in the core's AC deck, C1 was lost in the
  rounding of the admittance at slow; x is now held through 1 mF.
* At slow_cold a second operating point in one ngspice session, after the
  first analysis, fell back to a transient and the return's fixture
  lost its point. Every block analysis now runs in its own ngspice run,
  seeded from the channel's operating point.
* At fast_hot and vc = 0.2 V in the records, the return's integrator fit
  missed its transadmittance by 43 % and that setting has no value
  (doc/records). A test on the return's admittance from a tenth of the
  pseudo-resistor's corner up, in place of below 1 Hz, was tried after
  that run and is not in the bench.

The model reads C2 from the feedback deck's admittance of the extracted
core, so the planted C2 fault changes the model's gain as it changes the
transistors'. The fault run judges the transistors' gain row only; the
model bench was not run on the patched core.

20. The channel logic's flow
============================

chanctl is placed on a 100 x 100 um die with a core of 59.5 x 60.5 um. A
core 49 um wide stopped the platform's power grid with PDN-0185, so the
core was widened. Fill cells are placed before detailed routing, which
then went from 22 violations to none in 4 iterations. The stock fill
step that follows finds no room and leaves the design unchanged. Each
corner is timed alone on the routed block and its parasitics, with only
that corner's Liberty loaded.

The testbench compares outputs only. Two hand-made faults on copies of
the logic went uncaught for that reason: the guard counter not cleared by
reset, and the guard's end not blocked by a load in the same cycle.
Neither changes an output, because every use of the counter follows a
load that restarts it.

21. The return in start-up
==========================

With settle high, ri is bypassed and rz sits in series with cf, so each
integrator of the return becomes an amplifier that drives its return
device directly. The loop was judged only through the start-up time
until pm_ret_settle opened it in this mode, at the sense input by double
injection from 0.01 Hz to 1 MHz, after a power-on with settle held high
through the operating point. The table gives its margin and crossing
from ``signoff sim`` of that bench (2026-12-26), on the return as it
stood and on the return as now built.

==================  ========  =========  ========  =========
Condition           Before               After
                    (deg)     (Hz)       (deg)     (Hz)
==================  ========  =========  ========  =========
fast_hot            14.1      329        63.1      448
slow_cold           20.5      71         73.5      366
slow                34.4      209        77.4      665
tt                  61.9      708        74.6      1808
fast                63.0      1103       72.8      2301
ff, 1.08 V, 70 C    11.1      534        67.1      870
tt, 1.32 V, 70 C    31.0      424        75.3      820
tt, 1.2 V, 70 C     32.0      455        76.1      999
ss, 1.32 V, 70 C    49.4      349        77.7      729
tt, 1.08 V, 0 C     50.3      372        76.3      1673
ss, 1.32 V, 0 C     60.3      381        75.6      1354
ff, 1.08 V, 0 C     65.2      1270       69.0      3411
tt, 1.2 V, 0 C      66.0      752        72.0      2240
==================  ========  =========  ========  =========

Operating points and AC transfers of hand-run copies of those decks at
tt, fast_hot, slow_cold and ff, 1.08 V, 70 C showed three causes:

* The integrator's amplifier has a DC gain of about 60 and an output
  resistance near 50 MOhm (at tt the mirror's 17.8 nS dominates), against
  rz of 21 MOhm. The stage was therefore a lag from about 90 Hz to 300 Hz,
  its gain falling from 63 towards gm (ro || rz), about 19, right where
  the slow and hot conditions cross.
* The lv clamp diodes across rz conducted 84 nS each at fast_hot and
  133 nS at ff, 1.08 V, 70 C, so cf's plate followed the output up to
  300 Hz and the stage integrated up to several kHz.
* The bypass switches (hv PMOS 0.3/0.45 um, gate at 0 V, source near
  vref) conducted 10.5 nS at slow_cold, against the 2 MOhm that cf and
  rz present at vns through the stage's gain. vns followed sense at 0.66
  of its amplitude at 1 Hz and 0.09 at 10 Hz. At tt (0.85 uS) it followed
  at half amplitude above 300 Hz.

Attempts, each on copies of the signoff-written decks with only gcr
replaced, at the 13 conditions of the table:

1. Clamps removed: 37.7 deg at fast_hot and 50.8 at ff, 1.08 V, 70 C;
   slow_cold unchanged at 20.5.
2. Bypass switches 30 times wider: slow_cold 58.4, fast_hot 14.7.
3. Both, and the 1 pF capacitors on the integrator outputs cut to
   0.25 pF: 39.2 at fast_hot and 54.9 at ff, 1.08 V, 70 C, the rest 59.1
   to 74.5 deg. The lag remained.
4. Also rz doubled to 42 MOhm: 62.7 (fast_hot) to 77.9 deg. Tripled,
   fast_hot rose to 73.0 deg but ff, 1.08 V, 0 C fell to 51.1 deg with
   its crossing at 4.5 kHz. With the 1 pF capacitors kept and rz
   doubled, ff, 1.08 V, 0 C read 59.9 deg.
5. The sink's rz at 42 MOhm and the source's at 63 MOhm, since the
   source carries less current and has the lower gm: 67.3 to 77.9 deg,
   and with bypass switches of 3 um, ten times the old width, 69.3 to
   77.9 deg.

Two failures then appeared in record mode:

* The 3 um bypass switch, its well on vref, leaked into vns when hot. In
  the noise deck pre_out sat at -66.8 mV at tt, 70 C, and at ff, 1.08 V,
  70 C no operating point was found (-107.6 mV). At 1 um the offsets
  were -42.0 and -49.5 mV, at 0.3 um -35.6 and -38.3 mV, the same as the
  old return. A single 3 um device at ff and 70 C with its drain 10 mV
  below its well draws about 2 fA, against the 65 fA that ri carries.
  With the switch's well on rl (rh for the source's switch), where vns
  rests, the offsets were -37.0 and -41.1 mV.
* With no clamp across rz, pm_ret's record-mode operating points were
  not found: with 3 um bypass switches at fast_hot (vc = 0 V) and at tt
  (vc = 0.3 V), with 1 um at tt and fast_hot, and with 0.3 um at tt.
  With the old return and only its clamps removed, the typical point had
  not converged after 11 minutes when the run was stopped. Each of the
  other changes alone converged. Thick-oxide diodes of 1/1 um, which
  conduct under 2 pS at ff and 70 C but only nanoamperes at 0.5 V,
  restored the points at tt and fast_hot but lost the one at slow_cold,
  and at tt, 70 C that point was still in source stepping after 25
  minutes when the run was stopped. lv diodes of 0.3/8 um, which conduct
  about 5 nS each at ff and 70 C against 86 nS for the old 4/0.5 um,
  found the points at tt, fast_hot and slow_cold and are built. They
  cost the source's loop about 9 deg at fast_hot (63.1 in place of 72.5
  deg in the hand-run copies).

The CI run of 2026-12-26 03:53 (17 minutes) read pm_ret_settle at 63.1
to 77.4 deg at the corners and crossings, and the record-mode margin at
74.9 to 87.8 deg as before. The figures that the change had to keep:

=================================  ===================  ==================
Row                                Before (2026-12-25   After (2026-12-26
                                   15:24)               03:53)
=================================  ===================  ==================
noise at fast_hot                  9.73 uV              9.73 uV
noise at ff, 1.08 V, 70 C          9.57 uV              9.57 uV
startup at fast_hot                1850 ms              1850 ms
startup at tt, slow, fast,         6.0, 13.4, 0.96,     1.99, 0.46, 0.94,
slow_cold                          13.6 ms              6.32 ms
=================================  ===================  ==================

Both noise rows and start-up at fast_hot stay missed, for the causes of
Sections 16 and 17. In the same run one of the 30 fl50 samples at tt
found no operating point at 0.0875 V from the power-on at 0 V. The fl50
deck now powers up at its own setting, as fl does at 0.3 V, and all 30
samples then converged (``signoff sim``, fl_spread 0.068). The CI run of
2026-12-26 04:18 (18 minutes), with that change, repeated every other
figure of the run of 03:53 and read fl_spread 0.068 from 30 samples.
