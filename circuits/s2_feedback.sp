* ---------------------------------------------------------------------------
* s2_feedback.sp   stage-2 capacitive feedback and gain switch
* ---------------------------------------------------------------------------

.subckt s2_feedback vdd vss out y vref gain

* shelf element across c4
* The pair is 4e10 to 7e10 Ohm at tt, slow and fast and about 3e12 Ohm at
* slow_cold. It must carry the gate current of xm2 and the switch leakage.
xmr1  mr    mr    out   out  sg13_lv_pmos w=0.3u  l=1u    $ pseudo-resistor half, shelf below 2 Hz at fast
xmr2  mr    mr    y     y    sg13_lv_pmos w=0.3u  l=1u    $ pseudo-resistor half, well tied to its own source

* gain control inverters
xi1p  gb    gain  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.5u  $ minimum drive, only switch gates load it
xi1n  gb    gain  vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  $ minimum drive, only switch gates load it
xi2p  gd    gb    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.5u  $ minimum drive, only switch gates load it
xi2n  gd    gb    vss   vss  sg13_lv_nmos w=0.3u  l=0.5u  $ minimum drive, only switch gates load it

* gain switch, closed at gain low
* Minimum width keeps the gate-overlap tunnelling and junction leakage into y
* near 0.1 pA, below what the shelf element carries within 50 mV.
xswn  out   gb    y     vss  sg13_lv_nmos w=0.15u l=0.13u $ minimum size, see above
xswp  out   gd    y     vdd  sg13_lv_pmos w=0.15u l=0.13u $ minimum size, see above

* c4, 10 units from out to y
xc4_0  out   y     cap_cmim w=12.9u l=12.9u
xc4_1  out   y     cap_cmim w=12.9u l=12.9u
xc4_2  out   y     cap_cmim w=12.9u l=12.9u
xc4_3  out   y     cap_cmim w=12.9u l=12.9u
xc4_4  out   y     cap_cmim w=12.9u l=12.9u
xc4_5  out   y     cap_cmim w=12.9u l=12.9u
xc4_6  out   y     cap_cmim w=12.9u l=12.9u
xc4_7  out   y     cap_cmim w=12.9u l=12.9u
xc4_8  out   y     cap_cmim w=12.9u l=12.9u
xc4_9  out   y     cap_cmim w=12.9u l=12.9u
* c3, 10 units from y to vref, top plates on vref
* At gain high y is held by the shelf pair alone, 3e12 Ohm at slow_cold, and
* ten 55 mOhm top-plate resistors there stop the operating point converging.
xc3_0  vref  y     cap_cmim w=12.9u l=12.9u
xc3_1  vref  y     cap_cmim w=12.9u l=12.9u
xc3_2  vref  y     cap_cmim w=12.9u l=12.9u
xc3_3  vref  y     cap_cmim w=12.9u l=12.9u
xc3_4  vref  y     cap_cmim w=12.9u l=12.9u
xc3_5  vref  y     cap_cmim w=12.9u l=12.9u
xc3_6  vref  y     cap_cmim w=12.9u l=12.9u
xc3_7  vref  y     cap_cmim w=12.9u l=12.9u
xc3_8  vref  y     cap_cmim w=12.9u l=12.9u
xc3_9  vref  y     cap_cmim w=12.9u l=12.9u
.ends s2_feedback
