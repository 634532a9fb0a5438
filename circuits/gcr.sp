* ---------------------------------------------------------------------------
* gcr.sp   gate-current return for the preamplifier input node
* ---------------------------------------------------------------------------
* The x-side input device sources tens of pA of tunnelling current into x,
* far more than the pseudo-resistors can carry. A slow loop senses pre_out
* against vref and sets the gate of a thick-oxide PMOS that sinks exactly
* that current from x. The servo amplifier is a unity-gain PI stage; the
* network rs, cc, cs behind it attenuates its output about 300 times above
* 1 Hz, so that the loop crosses below the low cut-off with one integrator.
* In start-up (settle high) the servo amplifier becomes a gm-C integrator
* into cs, rs is bypassed, and the loop has two integrators (C2 and cs).
* rz in series with cs puts their zero near 3 krad/s, below the crossing,
* so vg finds the sink current within 5 ms without ringing. cf then holds
* vg - vref, the integral state that normal operation needs, so release
* causes no step. The sink's gate is its own port (gate), tied to vg one
* level up, so that a testbench can open the loop there.
* An lv NMOS cannot serve as the sink: it leaks tens of pA at Vgs = 0. The
* sink's gate vg is held by rs and capacitors only, because an lv gate
* there would draw more than rs can carry at slow_cold.

.subckt gcr vdd vss x pre_out vref ib settle vg gate

* ---------------------------------------------------------------------------
* servo amplifier, 5T OTA
* ---------------------------------------------------------------------------
xmib  ib   ib   vdd  vdd  sg13_lv_pmos w=1u    l=4u        ; 250 nA diode
xmt   t    ib   vdd  vdd  sg13_lv_pmos w=0.2u  l=4u        ; 50 nA tail, 1/5 of the diode
xmtb  t    ib   tb   vdd  sg13_lv_pmos w=4u    l=4u        ; 1 uA more tail in start-up, for the gm that a small rz needs
xstb  tb   settleb vdd vdd sg13_lv_pmos w=1u   l=0.13u     ; start-up tail switch
xmp   d1   pre_out t t    sg13_lv_pmos w=0.5u  l=0.5u      ; + input
xmn   va   vn   t    t    sg13_lv_pmos w=0.5u  l=0.5u      ; - input, small gate so vn leaks only fA
xml1  d1   d1   vss  vss  sg13_lv_nmos w=0.5u  l=4u        ; mirror load
xml2  va   d1   vss  vss  sg13_lv_nmos w=0.5u  l=4u        ; mirror load, output side

* ---------------------------------------------------------------------------
* PI stage, unity proportional gain, integral zero near 3 Hz
* ---------------------------------------------------------------------------
xri1  ri   ri   vref ri   sg13_lv_pmos w=1u    l=1u        ; rin, 2.7e10 Ohm, carries the 14 fA gate current of xmn at slow_cold
xri2  ri   ri   vn   ri   sg13_lv_pmos w=1u    l=1u        ; matched to xri1
xcf   va   vn   cap_cmim w=12.9u l=12.9u m=8           ; cf, 2 pF

* ---------------------------------------------------------------------------
* Attenuating loop filter and return device
* ---------------------------------------------------------------------------
* rs carries no DC current, since the sink is thick oxide. cs and cc have
* their bottom plates on vg, because the kit's 55 mOhm top-plate resistor on
* a node of fA conductance stops the operating point converging.
xrs1  rs   rs   va   rs   sg13_lv_pmos w=0.15u l=112u      ; rs, about 1.8e13 Ohm with xrs2, sets the filter's corners
xrs2  rs   rs   vg   rs   sg13_lv_pmos w=0.15u l=112u      ; matched to xrs1
xcc   va   vg   cap_cmim w=6.5u l=6.5u                     ; cc, 68 fF, with cs a high-frequency gain of 1/300
xcs   cb   vg   cap_cmim w=12.9u l=12.9u m=80          ; cs, 20 pF, over rz to vss in start-up
xret  vss  gate x    x    sg13_hv_pmos w=10u l=2u ng=1    ; thick oxide, no gate current into vg; well on x lowers Vsg so vg stays 0.18 to 0.6 V

* ---------------------------------------------------------------------------
* Start-up switches
* ---------------------------------------------------------------------------
xsip  settleb settle vdd vdd sg13_lv_pmos w=0.5u l=0.5u   ; logic only
xsin  settleb settle vss vss sg13_lv_nmos w=0.5u l=0.5u   ; logic only
xsw1  va   settle vg   vss  sg13_lv_nmos w=0.3u l=0.5u    ; bypasses rs, its diffusions leak fA into vg
xsw2  vn   settle vref vss  sg13_lv_nmos w=0.3u l=0.5u    ; parks the PI input at vref
xsw3  cb   settleb vss vss  sg13_lv_nmos w=2u   l=0.13u   ; shorts rz in normal operation
xrz   cb   vss  vss  rhigh w=0.5u l=67u b=24             ; rz, 5 MOhm, zero near 10 krad/s on cs

.ends gcr
