core preamplifier core alone, gain at 1 kHz at the lowest setting
* ---------------------------------------------------------------------------
* core.sp   drawn preamplifier core, midband gain
* ---------------------------------------------------------------------------
* The core is driven from vref through the electrode, with the injector in
* record mode (its element from in to vref is node in's only DC path), the
* gate-current return on x and stage two as the load of pre_out. The control
* block sets vcb for vc = 0 V, the low end of the range, and the buffer's
* bias output feeds vdd.
.include circuits/bias.sp
.include circuits/vctl.sp
.include circuits/injector.sp
.include circuits/gcr.sp
.include circuits/s2_ota.sp
.include circuits/s2_feedback.sp
.include circuits/stage2.sp

* The gain is read in one transient: supplies ramp over 1 ms, settle is
* held high until trel, and a 1 mV sine at 1 kHz starts at tsig, once the
* servo has settled. An operating point of this deck converges only from
* starting values on nearly every node, the cap models' inner nodes among
* them, whose names follow the extraction.
.param rsel=1 trel=21m tsig=25m sigamp=1m
.include benches/ramp.inc

* supplies and bias from the ramp node, ibias hangs from vdd
evdd    vdd_s   0       ramp    0       {vdd}
vdd     vdd     vdd_s   0
evrf    vref_s  0       ramp    0       {vref}
vrf     vref    vref_s  0
gref    vdd     ibias   ramp    0       1u
xbias   vdd 0 ibias ib_pre ib_s2 ib_buf ib_aux ib_vc bias
vbuf    vdd     ib_buf  0
xvctl   vdd 0 0 vcb ib_vc vref vctl

* electrode: 10 kOhm in series with 1 nF, signal from vref
vsig    src     vref    dc 0 sin(0 {sigamp} 1k {tsig})
celec   src     elec    1n
relec   elec    e_in    10k

* injector in record mode: iso and inj_en low, pulse pin at 200 mV
riso    iso     0       1k
rinj    inj_en  0       1k
epul    pset    0       ramp    0       0.2
rpul    pset    pulse   1k
xinj    vdd 0 e_in in inj pulse vref iso inj_en injector

* core with its OTA output on pre_out, the return on x, stage two as load
xpre    vdd 0 in inj x pre_out pre_out vref vcb ib_pre pre_core
vset    sset    0       dc 0 pwl(0 0 1m {vdd*rsel} {trel} {vdd*rsel} {trel+100n} 0)
rset    sset    settle  1k
xgcr    vdd 0 x pre_out vref vcb ib_aux settle gcr
rgain   gain    0       1k
xs2     vdd 0 pre_out s2_out vref ib_s2 gain stage2

.option itl1=1000

.control
tran 10u 30m 0 20u uic
meas tran pre_mean avg v(pre_out) from=24m to=25m
let pre_offset_mv = 1000*(pre_mean - v(vref)[length(time)-1])
echo "pre_offset_mv = $&pre_offset_mv"
if abs(pre_offset_mv) > 100
  echo "error: the core has not settled, pre_out is $&pre_offset_mv mV from vref"
  quit 1
end

* A failed measure keeps the old value, so both start out of range.
let out_pp = -1
let in_pp = -1
meas tran out_pp pp v(pre_out) from=28m to=30m
let vin = v(src) - v(vref)
meas tran in_pp pp vin from=28m to=30m
if out_pp <= 0 | in_pp <= 0
  echo "error: gain measure failed"
  quit 1
end
let gain_db = 20*log10(out_pp/in_pp)
echo "gain_db = $&gain_db"
.endc

.end
