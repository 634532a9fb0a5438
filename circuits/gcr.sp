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
* into cs with rz as its zero, rs is bypassed, and the loop crosses near
* 60 Hz, so vg finds the sink current within milliseconds. cf then holds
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
xmp   d1   pre_out t t    sg13_lv_pmos w=0.5u  l=0.5u      ; + input
xmn   va   vn   t    t    sg13_lv_pmos w=0.5u  l=0.5u      ; - input, small gate so vn leaks only fA
xml1  d1   d1   vss  vss  sg13_lv_nmos w=0.5u  l=4u        ; mirror load
xml2  va   d1   vss  vss  sg13_lv_nmos w=0.5u  l=4u        ; mirror load, output side

* ---------------------------------------------------------------------------
* PI stage, unity proportional gain, integral zero near 3 Hz
* ---------------------------------------------------------------------------
xri1  ri   ri   vref ri   sg13_lv_pmos w=1u    l=1u        ; rin, 2.7e10 Ohm, carries the 14 fA gate current of xmn at slow_cold
xri2  ri   ri   vn   ri   sg13_lv_pmos w=1u    l=1u        ; matched to xri1
* cf, 8 units, 2 pF from va to vn
* generated cf begin: 8 units by tools/cap_array.py
xcf_1    va vn cap_cmim w=12.9u l=12.9u
xcf_2    va vn cap_cmim w=12.9u l=12.9u
xcf_3    va vn cap_cmim w=12.9u l=12.9u
xcf_4    va vn cap_cmim w=12.9u l=12.9u
xcf_5    va vn cap_cmim w=12.9u l=12.9u
xcf_6    va vn cap_cmim w=12.9u l=12.9u
xcf_7    va vn cap_cmim w=12.9u l=12.9u
xcf_8    va vn cap_cmim w=12.9u l=12.9u
* generated cf end

* ---------------------------------------------------------------------------
* Attenuating loop filter and return device
* ---------------------------------------------------------------------------
* rs carries no DC current, since the sink is thick oxide. cs and cc have
* their bottom plates on vg, because the kit's 55 mOhm top-plate resistor on
* a node of fA conductance stops the operating point converging.
xrs1  rs   rs   va   rs   sg13_lv_pmos w=0.15u l=112u      ; rs, about 1.8e13 Ohm with xrs2, sets the filter's corners
xrs2  rs   rs   vg   rs   sg13_lv_pmos w=0.15u l=112u      ; matched to xrs1
xcc   va   vg   cap_cmim w=6.5u l=6.5u                     ; cc, 68 fF, with cs a high-frequency gain of 1/300
* cs, 80 units, 20 pF, over rz to vss in start-up
* generated cs begin: 80 units by tools/cap_array.py
xcs_1    cb vg cap_cmim w=12.9u l=12.9u
xcs_2    cb vg cap_cmim w=12.9u l=12.9u
xcs_3    cb vg cap_cmim w=12.9u l=12.9u
xcs_4    cb vg cap_cmim w=12.9u l=12.9u
xcs_5    cb vg cap_cmim w=12.9u l=12.9u
xcs_6    cb vg cap_cmim w=12.9u l=12.9u
xcs_7    cb vg cap_cmim w=12.9u l=12.9u
xcs_8    cb vg cap_cmim w=12.9u l=12.9u
xcs_9    cb vg cap_cmim w=12.9u l=12.9u
xcs_10   cb vg cap_cmim w=12.9u l=12.9u
xcs_11   cb vg cap_cmim w=12.9u l=12.9u
xcs_12   cb vg cap_cmim w=12.9u l=12.9u
xcs_13   cb vg cap_cmim w=12.9u l=12.9u
xcs_14   cb vg cap_cmim w=12.9u l=12.9u
xcs_15   cb vg cap_cmim w=12.9u l=12.9u
xcs_16   cb vg cap_cmim w=12.9u l=12.9u
xcs_17   cb vg cap_cmim w=12.9u l=12.9u
xcs_18   cb vg cap_cmim w=12.9u l=12.9u
xcs_19   cb vg cap_cmim w=12.9u l=12.9u
xcs_20   cb vg cap_cmim w=12.9u l=12.9u
xcs_21   cb vg cap_cmim w=12.9u l=12.9u
xcs_22   cb vg cap_cmim w=12.9u l=12.9u
xcs_23   cb vg cap_cmim w=12.9u l=12.9u
xcs_24   cb vg cap_cmim w=12.9u l=12.9u
xcs_25   cb vg cap_cmim w=12.9u l=12.9u
xcs_26   cb vg cap_cmim w=12.9u l=12.9u
xcs_27   cb vg cap_cmim w=12.9u l=12.9u
xcs_28   cb vg cap_cmim w=12.9u l=12.9u
xcs_29   cb vg cap_cmim w=12.9u l=12.9u
xcs_30   cb vg cap_cmim w=12.9u l=12.9u
xcs_31   cb vg cap_cmim w=12.9u l=12.9u
xcs_32   cb vg cap_cmim w=12.9u l=12.9u
xcs_33   cb vg cap_cmim w=12.9u l=12.9u
xcs_34   cb vg cap_cmim w=12.9u l=12.9u
xcs_35   cb vg cap_cmim w=12.9u l=12.9u
xcs_36   cb vg cap_cmim w=12.9u l=12.9u
xcs_37   cb vg cap_cmim w=12.9u l=12.9u
xcs_38   cb vg cap_cmim w=12.9u l=12.9u
xcs_39   cb vg cap_cmim w=12.9u l=12.9u
xcs_40   cb vg cap_cmim w=12.9u l=12.9u
xcs_41   cb vg cap_cmim w=12.9u l=12.9u
xcs_42   cb vg cap_cmim w=12.9u l=12.9u
xcs_43   cb vg cap_cmim w=12.9u l=12.9u
xcs_44   cb vg cap_cmim w=12.9u l=12.9u
xcs_45   cb vg cap_cmim w=12.9u l=12.9u
xcs_46   cb vg cap_cmim w=12.9u l=12.9u
xcs_47   cb vg cap_cmim w=12.9u l=12.9u
xcs_48   cb vg cap_cmim w=12.9u l=12.9u
xcs_49   cb vg cap_cmim w=12.9u l=12.9u
xcs_50   cb vg cap_cmim w=12.9u l=12.9u
xcs_51   cb vg cap_cmim w=12.9u l=12.9u
xcs_52   cb vg cap_cmim w=12.9u l=12.9u
xcs_53   cb vg cap_cmim w=12.9u l=12.9u
xcs_54   cb vg cap_cmim w=12.9u l=12.9u
xcs_55   cb vg cap_cmim w=12.9u l=12.9u
xcs_56   cb vg cap_cmim w=12.9u l=12.9u
xcs_57   cb vg cap_cmim w=12.9u l=12.9u
xcs_58   cb vg cap_cmim w=12.9u l=12.9u
xcs_59   cb vg cap_cmim w=12.9u l=12.9u
xcs_60   cb vg cap_cmim w=12.9u l=12.9u
xcs_61   cb vg cap_cmim w=12.9u l=12.9u
xcs_62   cb vg cap_cmim w=12.9u l=12.9u
xcs_63   cb vg cap_cmim w=12.9u l=12.9u
xcs_64   cb vg cap_cmim w=12.9u l=12.9u
xcs_65   cb vg cap_cmim w=12.9u l=12.9u
xcs_66   cb vg cap_cmim w=12.9u l=12.9u
xcs_67   cb vg cap_cmim w=12.9u l=12.9u
xcs_68   cb vg cap_cmim w=12.9u l=12.9u
xcs_69   cb vg cap_cmim w=12.9u l=12.9u
xcs_70   cb vg cap_cmim w=12.9u l=12.9u
xcs_71   cb vg cap_cmim w=12.9u l=12.9u
xcs_72   cb vg cap_cmim w=12.9u l=12.9u
xcs_73   cb vg cap_cmim w=12.9u l=12.9u
xcs_74   cb vg cap_cmim w=12.9u l=12.9u
xcs_75   cb vg cap_cmim w=12.9u l=12.9u
xcs_76   cb vg cap_cmim w=12.9u l=12.9u
xcs_77   cb vg cap_cmim w=12.9u l=12.9u
xcs_78   cb vg cap_cmim w=12.9u l=12.9u
xcs_79   cb vg cap_cmim w=12.9u l=12.9u
xcs_80   cb vg cap_cmim w=12.9u l=12.9u
* generated cs end
xret  vss  gate x    x    sg13_hv_pmos w=10u l=2u ng=1    ; thick oxide, no gate current into vg; well on x lowers Vsg so vg stays 0.18 to 0.6 V

* ---------------------------------------------------------------------------
* Start-up switches
* ---------------------------------------------------------------------------
xsip  settleb settle vdd vdd sg13_lv_pmos w=0.5u l=0.5u   ; logic only
xsin  settleb settle vss vss sg13_lv_nmos w=0.5u l=0.5u   ; logic only
xsw1  va   settle vg   vss  sg13_lv_nmos w=0.3u l=0.5u    ; bypasses rs, its diffusions leak fA into vg
xsw2  vn   settle vref vss  sg13_lv_nmos w=0.3u l=0.5u    ; parks the PI input at vref
xsw3  cb   settleb vss vss  sg13_lv_nmos w=2u   l=0.13u   ; shorts rz in normal operation, about 3 kOhm
xrz   cb   cbm  vss  rppd w=0.5u l=66u b=9                 ; rz, 680 kOhm with xrz2, zero near 70 rad/s on cs
xrz2  cbm  vss  vss  rppd w=0.5u l=66u b=9

.ends gcr
