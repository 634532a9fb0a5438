* ---------------------------------------------------------------------------
* gcr.sp   two-way gate-current return for the preamplifier input node
* ---------------------------------------------------------------------------
* x gains tens of pA from the input device's tunnelling at most corners and
* loses up to about 35 pA at the fast process when hot, so the return has a
* sink and a source, each closed by its own integrator on sense (pre_out).
* The sink integrator holds sense near vref - 16 mV and the source integrator
* near vref + 16 mV (references rl and rh, 50 nA through rppd), so only one
* of them is active and the other rests at the rail that turns its device
* off. In the band between them the feedback pseudo-resistors carry what is
* left. The band is this wide because the integrators' amplifiers have a
* DC gain of only about 60 when hot: a resting integrator must see enough
* error to saturate its output. With 10 mV it stayed in its linear range,
* where its output followed the fA-held error at its input sixtyfold, and
* the operating point at vc = 0.3 V was not found at the fast process.
* The band is rppd, whose spread is about 10 % over the corners: rhigh
* made it 1.3 times wider at the slow process when cold, where mismatch
* samples then found no operating point, and 0.7 times at fast_hot.
* The offsets come from resistors and not from the input pairs, so the
* start-up tail current moves no balance point and release causes no step.
*
* Each integrator's input resistor ri is a pseudo-resistor pair whose gates
* hang from diodes on pre_out and vref. The diodes carry the current of a
* vcb sink like the feedback pair's follower sink, so ri carries a fixed
* fraction of that current whatever the thresholds, falls with vc and
* temperature as Rf does, and keeps the loop's crossing (gm of the active
* device times Rf over ri cf) below a third of the low cut-off. ri is thick
* oxide: an lv pair of this length tunnels more through its gates than its
* channel carries when hot.
*
* In start-up (settle high) ri is bypassed and rz goes in series with cf.
* The integrator's amplifier has a DC gain of only 45 to 60, so its output
* resistance ro is of the order of rz and the stage is a lag between
* 1/((ro + rz) cf) and 1/(rz cf) rather than an integrator. rz is at least
* ro, so that lag stays below the loop's crossing and the stage is nearly
* flat at gm (ro || rz) above about 100 Hz. The loop then has one
* integration (x on C2) at its crossing, which follows the active return
* device's gm from 0.3 to 3.5 kHz over the range. The output node carries
* only 0.25 pF, so its pole stays about five times above the highest
* crossing. The source's device carries less current than the sink's, so
* its rz is the longer. The clamp diodes across rz are long: diodes of
* 4/0.5 um conducted about 85 nS each at the fast process and 70 C and
* shunted rz, while 0.3/8 um conduct about 5 nS there. Without them, or
* with thick-oxide diodes that barely conduct below 0.6 V, some
* record-mode operating points were not found. cf follows the output
* through rz within a few ms, and the start-up sequence holds settle for
* 100 ms.

.subckt gcr vdd vss x sense vref vcb ib settle

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xmib  ib    ib      vdd  vdd  sg13_lv_pmos w=20u   l=4u      ; 250 nA diode, wide so the mirrors stay in weak inversion
xmts  ts    ib      vdd  vdd  sg13_lv_pmos w=32u   l=4u      ; 400 nA tail, sink integrator, for the slew in settle; starved at ss, 1.08 V, 0 C
xmto  to    ib      vdd  vdd  sg13_lv_pmos w=32u   l=4u      ; 400 nA tail, source integrator
xmfo  vgo   ib      vdd  vdd  sg13_lv_pmos w=4u    l=4u      ; 50 nA into the source gate follower
xmrh  rh    ib      vdd  vdd  sg13_lv_pmos w=4u    l=4u      ; 50 nA into rh
xmd   dn    ib      vdd  vdd  sg13_lv_pmos w=4u    l=4u      ; 50 nA into the NMOS diode
xnd   dn    dn      vss  vss  sg13_lv_nmos w=1u    l=8u      ; 50 nA diode
xnrl  rl    dn      vss  vss  sg13_lv_nmos w=1u    l=8u      ; 50 nA out of rl
xrh   rh    vref    vss  rppd  w=0.5u l=640u                 ; about 330 kOhm, rh 15 to 18 mV above vref, low TC
xrl   vref  rl      vss  rppd  w=0.5u l=640u                 ; matched to xrh

* ---------------------------------------------------------------------------
* Input resistors, a pair to each integrator
* ---------------------------------------------------------------------------
* ga sits a diode's Vsg below sense and gr below vref. The ri wells sit on
* vref: with the well at the pair's middle, a large error at sense
* forward-biased the vn-side junction when hot and held a second operating
* point.
xfa   ga    ga      sense sense sg13_hv_pmos w=30u   l=2u     ; diode, so ri's Vsg carries the sink's current whatever the threshold
xfr   gr    gr      vref  vref  sg13_hv_pmos w=30u   l=2u     ; matched to xfa
xka   ga    vcb     vss  vss  sg13_hv_nmos w=1.5u  l=8u      ; a quarter of prs xsk1, tracks its current over vc and temperature
xkr   gr    vcb     vss  vss  sg13_hv_nmos w=1.5u  l=8u      ; matched to xka
xras  ms    ga      sense vref sg13_hv_pmos w=0.3u  l=24u     ; 1/1200 of the diode's W/L, with cf sets the crossing
xrbs  ms    gr      vns   vref sg13_hv_pmos w=0.3u  l=24u     ; matched to xras
xrao  mo    ga      sense vref sg13_hv_pmos w=0.3u  l=24u     ; matched to xras
xrbo  mo    gr      vno   vref sg13_hv_pmos w=0.3u  l=24u     ; matched to xras

* ---------------------------------------------------------------------------
* Sink integrator, balanced with vns at rl
* ---------------------------------------------------------------------------
* Thick-oxide input pair: vns is held by ri alone, which carries about
* 65 fA at the lowest setting. 320 um2 a device keeps the gate noise near
* 1 uV/rtHz at 10 Hz, which the return device turns into current at its gm.
xpas  ds    rl      ts   ts   sg13_hv_pmos w=400u  l=1u      ; W/L 400 for headroom, Vsg 0.52 V at 100 nA at ss, 1.08 V, 0 C
xpbs  vas   vns     ts   ts   sg13_hv_pmos w=400u  l=1u      ; inverting input, matched to xpas
xlas  ds    ds      vss  vss  sg13_lv_nmos w=4u    l=20u     ; mirror load, 80 um2 against flicker
xlbs  vas   ds      vss  vss  sg13_lv_nmos w=4u    l=20u     ; matched to xlas
xcdn  vas   vss     cap_cmim w=12.9u l=12.9u m=1            ; 0.25 pF, holds vas low while the supply ramps, sink off; more lowers the stage's pole in start-up
xcfs  cbs   vns     cap_cmim w=12.9u l=12.9u m=96           ; cf, 24 pF, so ri stays near 1e12 Ohm, bottom plate on vns
xrzs  cbs   vas     vss  rhigh w=0.5u l=134u b=96            ; rz, 42 MOhm, above ro, zero near 160 Hz
xzs   cbs   settleb vas  vss  sg13_lv_nmos w=0.3u  l=0.13u   ; shorts rz in normal operation
xds1  cbs   cbs     vas  vss  sg13_lv_nmos w=0.3u  l=8u      ; clamp across rz, long so that it leaks about 5 nS at ff and 70 C
xds2  vas   vas     cbs  vss  sg13_lv_nmos w=0.3u  l=8u      ; clamp across rz
* The bypass switch's well sits on rl, where vns rests in normal operation,
* so its junction on vns carries almost no bias. With the well on vref the
* reverse current of a switch this wide moved pre_out by up to 70 mV
* through ri when hot.
xbps  sense settleb vns  rl   sg13_hv_pmos w=3u    l=0.45u   ; bypasses ri in start-up, wide for a Vsg of 0.54 V at ss, 1.08 V, 0 C

* ---------------------------------------------------------------------------
* Source integrator, balanced with vno at rh
* ---------------------------------------------------------------------------
xpao  do    rh      to   to   sg13_hv_pmos w=400u  l=1u      ; matched to xpas
xpbo  vbo   vno     to   to   sg13_hv_pmos w=400u  l=1u      ; inverting input
xlao  do    do      vss  vss  sg13_lv_nmos w=4u    l=20u     ; mirror load
xlbo  vbo   do      vss  vss  sg13_lv_nmos w=4u    l=20u     ; matched to xlao
xcup  vdd   vbo     cap_cmim w=12.9u l=12.9u m=1            ; 0.25 pF, takes vbo up with the supply ramp, source off; more lowers the stage's pole in start-up, as xcdn
xcfo  cbo   vno     cap_cmim w=12.9u l=12.9u m=96           ; cf, 24 pF, bottom plate on vno
xrzo  cbo   vbo     vss  rhigh w=0.5u l=201u b=96            ; rz, 63 MOhm, for the source's lower gm at fast_hot, zero near 105 Hz
xzo   cbo   settleb vbo  vss  sg13_lv_nmos w=0.3u  l=0.13u   ; shorts rz in normal operation
xdo1  cbo   cbo     vbo  vss  sg13_lv_nmos w=0.3u  l=8u      ; clamp across rz
xdo2  vbo   vbo     cbo  vss  sg13_lv_nmos w=0.3u  l=8u      ; clamp across rz
xbpo  sense settleb vno  rh   sg13_hv_pmos w=3u    l=0.45u   ; matched to xbps, well on rh

* ---------------------------------------------------------------------------
* Return devices
* ---------------------------------------------------------------------------
* The OTAs' outputs stop about 0.3 V short of vdd, where a thick-oxide PMOS
* source would still leak tens of pA, so a follower lifts the source gate
* and lets it reach vdd. Both devices are thick oxide and long: off at the
* rail they leak about 0.1 pA at the fast process and 70 C.
xfo   vss   vbo     vgo  vgo  sg13_hv_pmos w=1u    l=2u      ; gate follower, thick oxide for its larger Vsg, which keeps the source under about 1 nA
xsk   x     vas     vss  vss  sg13_hv_nmos w=0.3u  l=20u     ; sink, 40 pA near 0.55 V at the slow process and 0 C
xsr   x     vgo     vdd  vdd  sg13_hv_pmos w=0.3u  l=20u     ; source

* ---------------------------------------------------------------------------
* Start-up switches
* ---------------------------------------------------------------------------
xsip  settleb settle vdd vdd sg13_lv_pmos w=0.5u l=0.5u      ; logic only
xsin  settleb settle vss vss sg13_lv_nmos w=0.5u l=0.5u      ; logic only

.ends gcr
