* ---------------------------------------------------------------------------
* vctl.sp   control voltage to pseudo-resistor sink gate line
* ---------------------------------------------------------------------------
* vc steers a 5 nA tail between a 99-unit PMOS and a 1-unit PMOS whose
* gate sits at vss, both gates lifted by matched followers. The 1-unit side
* carries the reference current, 1/100 of the tail at vc = 0 and the whole
* tail from about vc = 0.25 V. A replica half of the pseudo-resistor, 64
* units wide with its source at vref, is held at that current by the loop
* through vcb. Each pseudo-resistor unit then carries 1/64 of it at the same
* Vsg, and the two in series present 2 kT/q over that unit current whatever
* the thresholds. The replica draws up to 5 nA from vref.
*
* The low end is vc = 0 exactly. The steering is exponential there, so a
* 10 mV error in vc moves the resistance by about 35 %.

.subckt vctl vdd vss vc vcb ib vref

* ---------------------------------------------------------------------------
* Reference mirror
* ---------------------------------------------------------------------------
xpd    ib     ib     vdd    vdd    sg13_lv_pmos w=5u   l=16u ng=5   ; 25 nA diode, five 5 nA units
xptail tail   ib     vdd    vdd    sg13_lv_pmos w=1u   l=16u        ; 5 nA tail, one unit
xplf1  lift1  ib     vdd    vdd    sg13_lv_pmos w=1u   l=16u        ; 5 nA, one unit
xplf2  lift2  ib     vdd    vdd    sg13_lv_pmos w=1u   l=16u        ; 5 nA, one unit
xpload vcb    ib     vdd    vdd    sg13_lv_pmos w=3u   l=16u ng=3   ; 15 nA load of the loop amplifier

* ---------------------------------------------------------------------------
* Steering pair
* ---------------------------------------------------------------------------
* The followers lift both gates by the same Vsg, so the 1-unit device keeps
* its drain above the thick-oxide diode at every corner.
xf1    vss    vc     lift1  lift1  sg13_lv_pmos w=2u   l=16u        ; 32 um2, its offset is the pair's
xf2    vss    vss    lift2  lift2  sg13_lv_pmos w=2u   l=16u        ; matched to xf1
xm1    vss    lift1  tail   vdd    sg13_lv_pmos w=99u  l=4u  ng=99  ; 99 units, sets the 1:100 floor
xm2    steer  lift2  tail   vdd    sg13_lv_pmos w=1u   l=4u         ; one unit, 4 um2
xnd    steer  steer  vss    vss    sg13_hv_nmos w=8u   l=8u         ; thick oxide, an lv diode leaks more than the floor
xno    sense  steer  vss    vss    sg13_hv_nmos w=8u   l=8u         ; matched to xnd, 64 um2

* ---------------------------------------------------------------------------
* Replica half
* ---------------------------------------------------------------------------
xlsr   vdd    vref   rgate  vss    sg13_lv_nmos w=4.5u l=4.5u       ; equal to xls1
xskr   rgate  vcb    vss    vss    sg13_hv_nmos w=6u   l=8u         ; equal to xsk1
xmrr   sense  rgate  vref   vref   sg13_lv_pmos w=38.4u l=6u ng=64  ; 64 units of xmr1

* ---------------------------------------------------------------------------
* Loop amplifier
* ---------------------------------------------------------------------------
* sense sits one Vgs of xcs above vss, low enough to keep the replica in
* saturation at vref = 0.54 V and high enough for xno. The gate of xcs is
* small because its tunnelling current lands on sense.
xcs    vcb    sense  vss    vss    sg13_lv_nmos w=0.3u l=40u        ; W/L 1/133, sense 0.2 to 0.32 V
xcc1   vcb    sense  cap_cmim w=12.9u l=12.9u                      ; Miller, 750 fF in all
xcc2   vcb    sense  cap_cmim w=12.9u l=12.9u
xcc3   vcb    sense  cap_cmim w=12.9u l=12.9u

.ends vctl
