* ---------------------------------------------------------------------------
* pre_core.sp   preamplifier core, gain 100, the drawn block
* ---------------------------------------------------------------------------
* C1 = 300 units from in to x, C2 = 3 units from pre_out to x, Cinj = 1 unit
* from inj to in. C2's bottom plate (MINUS, substrate side) faces x and
* Cinj's faces inj, so their parasitics load nodes that do not disturb the
* step. C1's bottom plates face in, and its top-plate resistor sits on x,
* which is held about a hundred times harder than in.
* Each array is one instance with m: the kit's cap_cmim puts a 55 mOhm
* resistor and a node in every unit, and 300 such nodes on x left the
* transient's current balance there wrong by tens of pA, which moved with
* the time step. The layout draws m units (layout/pre_core.tcl), and LVS
* merges them. Each array then takes one mismatch draw, which overstates
* the spread of C1 and C2.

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

* input capacitor, 75 pF
xc1   x       in  cap_cmim w=12.9u l=12.9u m=300

.ends pre_core
