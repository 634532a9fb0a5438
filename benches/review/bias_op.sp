bias_op
* ---------------------------------------------------------------------------
* bias_op.sp   bias mirror currents and supply current
* ---------------------------------------------------------------------------

.option itl1=1000
* Start the reference legs near their operating point to avoid gmin stepping.
.nodeset v(ibias)=0.5 v(xbias.g)=0.3 v(ibr)=0.5 v(xbiasr.g)=0.3 v(ibc)=0.5 v(xbiasc.g)=0.3

vdd     vdd     0       {vdd}
vddb    vddb    0       {vdd}
iref    vddb    ibias   dc 1u

xbias   vddb 0 ibias pre s2 buf aux vddb bias

* ---------------------------------------------------------------------------
* Block reference diodes
* ---------------------------------------------------------------------------
vmpre   ldpre   pre     dc 0
vms2    lds2    s2      dc 0
vmbuf   ldbuf   buf     dc 0
vmaux   ldaux   aux     dc 0
xlpre   ldpre   ldpre   vdd   vdd   sg13_lv_pmos w=4u l=2u
xls2    lds2    lds2    vdd   vdd   sg13_lv_pmos w=1u l=4u
xlbuf   ldbuf   ldbuf   vdd   vdd   sg13_lv_pmos w=1u l=4u
xlaux   ldaux   ldaux   vdd   vdd   sg13_lv_pmos w=1u l=4u

* ---------------------------------------------------------------------------
* Output range, outputs forced from vdd - 0.6 V to vdd - 0.2 V
* ---------------------------------------------------------------------------
vddr    vddr    0       {vdd}
irefr   vddr    ibr     dc 1u
xbiasr  vddr 0 ibr pr s2r bufr auxr vddr bias
vdrop   vddr    top     dc 0.4
vfpre   top     pr      dc 0
vfs2    top     s2r     dc 0
vfbuf   top     bufr    dc 0
vfaux   top     auxr    dc 0

* ---------------------------------------------------------------------------
* Buffer reference clamped to vss
* ---------------------------------------------------------------------------
vddc    vddc    0       {vdd}
irefc   vddc    ibc     dc 1u
xbiasc  vddc 0 ibc prc s2c bufc auxc vddc bias
vcpre   ldcpre  prc     dc 0
vcs2    ldcs2   s2c     dc 0
vcaux   ldcaux  auxc    dc 0
xlcpre  ldcpre  ldcpre  vddc  vddc  sg13_lv_pmos w=4u l=2u
xlcs2   ldcs2   ldcs2   vddc  vddc  sg13_lv_pmos w=1u l=4u
xlcaux  ldcaux  ldcaux  vddc  vddc  sg13_lv_pmos w=1u l=4u
vcbuf   bufc    0       dc 0

.control
op
let a = i(vmpre)*1e6
let b = i(vms2)*1e6
let c = i(vmbuf)*1e6
let d = i(vmaux)*1e6
let vpre = v(vdd)-v(pre)
let vs2 = v(vdd)-v(s2)
let vsr = v(xbias.sr)
let vg = v(xbias.g)
let vib = v(ibias)
echo "sr_v = $&vsr"
echo "g_v = $&vg"
echo "ibias_v = $&vib"
echo "ib_pre_ua = $&a"
echo "ib_s2_ua = $&b"
echo "ib_buf_ua = $&c"
echo "ib_aux_ua = $&d"
echo "pre_load_drop_v = $&vpre"
echo "s2_load_drop_v = $&vs2"
let dpre = 100*(i(vcpre)/i(vmpre)-1)
let ds2 = 100*(i(vcs2)/i(vms2)-1)
let daux = 100*(i(vcaux)/i(vmaux)-1)
echo "clamp_shift_pre_pct = $&dpre"
echo "clamp_shift_s2_pct = $&ds2"
echo "clamp_shift_aux_pct = $&daux"

dc vdrop 0.2 0.6 0.01
let epre = vecmax(abs(i(vfpre)/1u-1))*100
let es2 = vecmax(abs(i(vfs2)/250n-1))*100
let ebuf = vecmax(abs(i(vfbuf)/250n-1))*100
let eaux = vecmax(abs(i(vfaux)/250n-1))*100
echo "range_err_pre_pct = $&epre"
echo "range_err_s2_pct = $&es2"
echo "range_err_buf_pct = $&ebuf"
echo "range_err_aux_pct = $&eaux"

tran 0.1u 50u
meas tran idd avg i(vddb) from=30u to=50u
let idd_ua = -idd*1e6
echo "bias_idd_ua = $&idd_ua"
.endc
.end
