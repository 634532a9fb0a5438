* ---------------------------------------------------------------------------
* prs.sp   tunable pseudo-resistor with level-shifted gates
* ---------------------------------------------------------------------------
* MR1 and MR2 are in series from a to b with a shared well at the middle
* node. Each gate follows its own end through an NMOS source follower, so
* Vsg of each device is the follower's Vgs and holds over the swing. The
* follower current comes from the sinks on vcb, which the control block
* sets so that a replica of one half carries a reference current. Every
* device here is matched to its replica in that block, so sizes change in
* both files together.
*
* The sinks are thick oxide. An lv sink leaks about 1 nA at Vgs = 0 at ff
* and 70 C, which holds the followers on and the resistance below the low
* end of the range. The gate of xls1 tunnels 0.04 to 2.4 pA into a over the
* corners.

.subckt prs vdd vss a b vcb

* series pseudo-resistors
xmr1 m   ga  a   m   sg13_lv_pmos w=0.6u  l=6u      ; W/L 0.1, 3.6 um2 for matching
xmr2 m   gb  b   m   sg13_lv_pmos w=0.6u  l=6u      ; matched to xmr1

* level shifters
xls1 vdd a   ga  vss sg13_lv_nmos w=4.5u  l=4.5u    ; W/L 1, 57 nA at the high end at tt, 20 um2
xls2 vdd b   gb  vss sg13_lv_nmos w=4.5u  l=4.5u    ; matched to xls1

* follower sinks
xsk1 ga  vcb vss vss sg13_hv_nmos w=6u    l=8u      ; pA to 350 nA over vcb 0 to 0.75 V, 48 um2
xsk2 gb  vcb vss vss sg13_hv_nmos w=6u    l=8u      ; matched to xsk1

.ends prs
