# orpfe: neural-recording front-end channel

orpfe is one recording channel for a wearable multichannel neural-acquisition chip on IHP SG13G2, for a 1.08 to 1.32 V supply over 0 to 70 C. It is built from sg13_lv devices, with thick-oxide (sg13_hv) devices in three groups. In the gate-current return, the sink and source on the preamplifier input, the integrators' input pairs, their input pseudo-resistors with the diodes and sinks that bias them, and the start-up bypass switches are thick oxide because they sit on nodes held by 1e11 to 1e13 Ohm or by femtoamperes, where an lv gate would tunnel more current than the node carries. The source's gate follower is thick oxide for its larger Vsg, which lets the source gate reach vdd and turn the source off. The follower sinks of the pseudo-resistors and the control block's diodes and replica sink are thick oxide because an lv device leaks about 1 nA at Vgs = 0 at ff and 70 C, more than the currents of the lowest setting. The channel amplifies the electrode signal by 40 dB (46 dB with the gain pin high) onto a shared 10 pF test bus at under 35 uW. One control voltage (vc) tunes the low cut-off, and a test mode isolates the electrode and injects a known charge so that a production tester can check every channel.

## 1. Block diagram

The signal passes an isolation gate, a capacitive-feedback preamplifier with a gain of 100, a non-inverting second stage with a gain of 1 or 2, and a unity-gain buffer that drives the bus.

```
 electrode   injector            pre_core                                   stage2              buffer
 e_in --[TG, iso]-- in --||C1 300u--+-- x --(-)pre_ota-----+-- pre_out --(+)s2_ota--+-- s2_out --(+)--+-- out
        rb to vref -+               |        (+)vref        |            (-)-- y -----+            (-)--+   10 pF bus
 pulse --[selector, inj_en]--||Cinj |                       |        C4, C3, gain pin, shelf element
                                    +--||C2 3u---------------+
                                    +--[prs: pseudo-resistors with level shifters, vcb from vctl]--+
                                    +--[gcr: thick-oxide sink and source on x, each from its own integrator on pre_out, settle]
```

The lv oxide tunnels, and the preamplifier's x-side input device exchanges tens of picoamperes of gate current with x, far more than the pseudo-resistors carry at the lowest setting. At most corners x gains this current, but at the fast process and 70 C it loses up to about 35 pA. The return (gcr) therefore has two thick-oxide devices on x, an NMOS sink and a PMOS source, each driven by its own integrator that senses pre_out. The sink's integrator holds pre_out about 16 mV below vref and the source's holds it about 16 mV above, which leaves only one of them active; the band is wide enough for the resting integrator's output to saturate. Between the two the feedback pseudo-resistors carry the rest. The integrators' input resistors are pseudo-resistor pairs whose gates hang from thick-oxide diodes that carry a current from vcb, like the feedback pair's follower current, so their resistance is set by that current and follows vc and the temperature. While the settle pin is high after power-on the integrators run fast and find the current within milliseconds. The control block (vctl) turns vc into the gate line of the pseudo-resistors' follower sinks through a replica, so one vc range serves every corner. Every bias current is mirrored from the 1 uA that the system supplies at ibias. The core (pre_core) is drawn; the other blocks are schematics.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| e_in | input | electrode |
| out | output | test bus, released when en is low |
| vref | input | mid-rail reference, vdd/2 |
| vc | input | low cut-off control, 0 V (lowest) to 0.3 V (highest) |
| ibias | input | 1 uA bias current, drawn from vdd |
| pulse | input | test pulse, 200 mV to vss |
| iso, inj_en, gain, en | input | isolation, injection, gain high, buffer enable, active high |
| settle | input | start-up: fast return servo while high, 100 ms after power-on |

The channel logic, chanctl (rtl/chanctl.sv), drives iso, inj_en, gain, en and settle through the kit's sg13g2_buf_1 cells. The tester loads a 3-bit shift register (en, gain, test, first bit en) from sdi on the rising clock edges and copies it to the active register with load high; sdo chains channels. When test is loaded, iso rises at once and inj_en eight cycles later; when it is cleared, inj_en falls at once and iso eight cycles later, so the clock must run at least 10 cycles after that load. settle follows the reset (rst_n low) and falls at the first clock edge after it.

| Port | Direction | Function |
|---|---|---|
| clk | input | tester clock, at most 20 MHz, stopped between uses |
| rst_n | input | asynchronous reset, active low; settle is high while it is low |
| sdi, load | input | serial data and load |
| sdo | output | serial data to the next channel |

## 2. Results

The table gives the figures of the last whole sign-off run of the channel, made by `bash .ci/run` on a fresh clone with an empty HOME (2026-12-26, started 04:18, 18 minutes; exit 0, pre_core SIGNOFF PASS, orpfe SIGNOFF OPEN with every failure pending, and the four planted faults caught), with the drawn core extracted in every transistor row. The columns are the five sign-off corners and the two crossings where the return once failed: the fast process at 1.08 V, vref 0.54 V and 70 C, and the typical process at 1.2 V and 70 C. The model row compares the channel model with the transistors at the same corner; the logic rows come from RTL simulation in Icarus and from the stock flow's routed block at its slow and fast corners. Rows not met everywhere stand in signoff/pending with their reasons; "no value" marks a run that ended without a figure.

| Row | Limit | tt | slow | fast | slow_cold | fast_hot | ff, 1.08 V, 70 C | tt, 70 C |
|---|---|---|---|---|---|---|---|---|
| gain | 39 to 41 dB | 39.32 | 39.22 | 39.39 | 39.27 | 39.34 | 39.31 | 39.28 |
| gain_high | 45 to 47 dB | 45.35 | 45.25 | 45.42 | 45.30 | 45.36 | 45.33 | 45.31 |
| noise | at most 8 uV | 6.62 | 6.85 | 7.78 | 5.66 | 9.73 (missed) | 9.57 (missed) | 7.59 |
| fl_lowest (vc = 0 V) | at most 5 Hz | 2.46 | 1.74 | 2.41 | 1.99 | 0.94 | 0.89 | |
| fl_highest (vc = 0.3 V) | at least 200 Hz | 290 | 229 | 358 | 272 | 321 | 297 | |
| fh | at least 7 kHz | 77.9 k | 60.8 k | 95.5 k | 86.3 k | 79.6 k | 75.3 k | 73.2 k |
| fh_high | at least 7 kHz | 77.6 k | 57.9 k | 95.4 k | 59.8 k | 79.6 k | | |
| peaking | at most 1 dB | 0.010 | 0.011 | 0.011 | 0.009 | 0.000 | 0.010 | 0.012 |
| test_step, with chanctl | within 3 % | -1.45 | -1.44 | -1.67 | -1.43 | -1.39 | | |
| test_iso_released | at most 0.1 V | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | | |
| pm_preamp | at least 55 deg | 124.6 | 127.7 | 122.3 | 131.7 | 95.9 | | |
| pm_stage2 | at least 55 deg | 83.9 | 84.8 | 81.4 | 85.7 | 82.4 | | |
| pm_buffer | at least 55 deg | 78.2 | 80.4 | 73.4 | 87.1 | 68.6 | | |
| pm_return, settle low, worse end | at least 55 deg | 84.2 | 86.9 | 86.0 | 74.9 | 84.5 | 84.0 | 87.8 |
| pm_return_settle, settle high | at least 55 deg | 74.6 | 77.4 | 72.8 | 73.5 | 63.1 | 67.1 | |
| power | at most 35 uW | 20.4 | | | | | | |
| function_tt, function | 39 to 41 dB | 39.35 | 39.23 | 39.39 | 39.27 | 39.40 | | |
| function_high | 45 to 47 dB | 45.38 | 45.25 | 45.42 | 45.30 | 45.40 | | |
| startup | at most 1000 ms | 1.99 | 0.46 | 0.94 | 6.32 | 1850 (missed) | | |
| offset_mismatch, 30 samples | within 50 mV | -31.1 to -24.9 | -34.2 to -27.8 | -30.1 to -23.6 | -32.9 to -25.9 | 7.2 to 14.7 | | |
| gain_mismatch, 30 samples | 39 to 41 dB | 39.30 to 39.33 | 39.20 to 39.24 | 39.37 to 39.40 | 39.25 to 39.30 | 39.19 to 39.35 | | |
| fl_spread (stretch) | at most 0.10 | 0.068, 30 samples | | | | | | |
| test_step_wait | within 3 % | -1.57 | -1.49 | -1.64 | -1.42 | -1.63 | | |
| model_noise | within 15 % | -0.07 | -0.27 | -0.31 | 1.10 | -1.15 | | |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | | | |
| logic_setup, logic_hold (slow and fast Liberty) | at least 0 ns | 38.94, 0.135 | | | | | | |
| logic_route | 0 violations | 0 | | | | | | |
| quiet | at most 1 mV | 135.6 (missed) | 81.2 (missed) | 216.1 (missed) | no value (missed) | 258.6 (missed) | | |

At vc = 0.3 V the feedback pair carries the net current inside the return's band at every corner and crossing, both integrators rest and the loop gain stays below one, so the low end is the worse one. The return's margin with settle high is 75.3 deg at tt, 1.32 V, 70 C (row pm_return_settle_hot). The quiet run at slow_cold stopped at 0.68 s with a time step too small.

The return of the input device's gate current has a sink and a source, each behind its own integrator, with current-defined input pseudo-resistors whose resistance follows the feedback pair's over vc and temperature (design notes, Section 15). The band between the integrators is now 15 to 18 mV a side, set by rppd, wide enough that a resting integrator's output saturates, and the power-on run that gives every deck its operating point holds settle for 95 ms; with both, every corner, crossing and mismatch sample finds its operating point (design notes, Section 17). Its margin in record mode holds at 74.9 to 87.8 degrees, and the response peaks by at most 0.012 dB. While settle is high, the integrators' input resistors are bypassed and each integrator drives its return device as an amplifier whose resistor in series with cf (rz, 42 and 63 MOhm) is at least its own output resistance, so the loop has one integration at its crossing; its margin is 63.1 to 77.4 degrees at the corners and crossings, and the return settles within 0.46 to 6.3 ms of power-on at every corner but fast_hot (design notes, Section 21). What it does not yet do: at fast_hot, after settle falls, the bus leaves the 50 mV band for the rest of the run, because the integrators' input resistors carry only femtoamperes at the lowest setting when hot and the return recovers from a fraction of a picoampere of imbalance at release only over seconds (design notes, Section 17). The noise at fast_hot is 9.73 uV, most of it the tunnelling shot noise of the input device's x-side fingers (design notes, Section 16). The drawn core alone passes DRC, LVS and core_gain (its sign-off in the same run: SIGNOFF PASS).

The channel model (orpfe/model.py) takes its parameters from block runs of the core, the pseudo-resistor, the return, stage two with the buffer and the injector at each corner, and its integrated noise lies within 1.2 % of the transistors' at every corner. Records too long for CI (the model's noise spectrum, the low cut-off against vc and the distortion of 1 mV near the low cut-off, at each corner) are made by `make records` into doc/records, each naming its run. The test mode runs as the tester applies it: chanctl in Icarus under ngspice's d_cosim drives the five control pins through the kit's buffers from power-on through reset, the load of test mode, the pulse, the load of record mode and the clock stopped 10 cycles later (bench step).

## 3. Running it

The tools of the machine image are used as installed: ngspice with the kit's compiled models and its d_cosim link to Icarus Verilog, Magic and KLayout for the drawn core, Icarus Verilog for the logic's testbenches, Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME (.ci/run gives it the machine image's copy when it is unset) for the logic's flow, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

There are two sign-off configurations. signoff/orpfe.toml judges the channel, with the drawn core extracted in every row. signoff/pre_core.toml judges the drawn core alone: DRC in the kit's KLayout deck, LVS, extraction and the core_gain row. Both simulate the netlist that make layout writes: signoff's extraction of the layout (`signoff extract layout/extract.toml`), with each capacitor array merged by tools/merge_caps.py into instances of at most 10 units, as the schematic writes them (design notes, Section 13). The specification also asks for a script of the project's own that measures two rules on the drawn core (LU.b, the substrate-tie distance, and the wide-metal spacing of Metal1 to TopMetal2). That script is not written. signoff's drc runs the kit's deck, which holds LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR, and the project writes no check that signoff makes, so the two rules are judged by signoff's drc alone.

Set up a fresh machine and run everything, as CI does:

    bash .ci/run

Run the tests and the whole sign-off again on a machine that is set up:

    make test

While designing, `make sim BENCH=ac CORNER=tt` runs one bench at one corner, `make review CORNER=tt` runs the design-review decks of benches/review, `make crossings` runs the blocks' review decks at the crossings outside the sign-off corners and the channel's return loop and control range at ff, 1.08 V, 70 C, `make layout` draws the core into build/layout/pre_core.gds, `make nodesets` writes the operating-point starting values again after a change of the circuits, `tools/logic.sh` runs chanctl's testbench and reset test, and `make flow` runs chanctl through the stock flow into build/flow.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block |
| benches | one ngspice deck a specification bench, the shared fixture and the generated starting values |
| benches/review | decks of the design-review runs |
| orpfe | measurement code that the benches' post steps run |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | pytest tests of the measurement code, test inputs and planted faults |
| rtl | the channel logic in SystemVerilog |
| flow | the stock OpenROAD flow's setup for chanctl |
| tools | generators of capacitor arrays, starting values and the tester's stimulus, the review runner, the logic's test runner and the flow script |
| doc | datasheet, design notes and the design-review table |
