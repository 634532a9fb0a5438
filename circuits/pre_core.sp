* ---------------------------------------------------------------------------
* pre_core.sp   preamplifier core, gain 100, the drawn block
* ---------------------------------------------------------------------------
* C1 = 300 units from in to x, C2 = 3 units from pre_out to x, Cinj = 1 unit
* from inj to in. C2's bottom plate (MINUS, substrate side) faces x and
* Cinj's faces inj, so their parasitics load nodes that do not disturb the
* step. C1's bottom plates face in, and its top-plate resistor sits on x,
* which is held about a hundred times harder than in.
* The arrays are instances with m: the kit's cap_cmim puts a 55 mOhm
* resistor and a node in every unit, and 300 such nodes on x left the
* transient's current balance there wrong by tens of pA, moving with the
* time step. As one instance of 300, the operating point at slow_cold
* fails instead, so C1 is 30 instances of 10. The layout draws every unit
* (layout/pre_core.tcl), and LVS merges them. One mismatch draw for every
* 10 units overstates the spread of C1 and C2.

* The OTA output is its own port (ota), tied to pre_out one level up, so that
* the loop can be opened for the phase-margin testbench. Node x is a port
* because the gate-current return sits outside the drawn core.

.subckt pre_core vdd vss in inj x pre_out ota vref vcb ib

xota  vdd vss vref x ota ib pre_ota
xprs  vdd vss x pre_out vcb prs

* feedback capacitor, 750 fF
xc2   pre_out x   cap_cmim w=12.9u l=12.9u m=3

* injection capacitor, 250 fF
xcinj in      inj cap_cmim w=12.9u l=12.9u

* input capacitor, 75 pF, 30 instances of 10 units
xc1_1   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_2   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_3   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_4   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_5   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_6   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_7   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_8   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_9   x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_10  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_11  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_12  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_13  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_14  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_15  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_16  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_17  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_18  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_19  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_20  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_21  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_22  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_23  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_24  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_25  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_26  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_27  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_28  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_29  x       in  cap_cmim w=12.9u l=12.9u m=10
xc1_30  x       in  cap_cmim w=12.9u l=12.9u m=10

.ends pre_core
