* ---------------------------------------------------------------------------
* channel.sp   one recording channel, top level
* ---------------------------------------------------------------------------
* Nets outside the drawn core carry estimated wire loads. The core's own
* nets (in, x, inj) have their extracted capacitance.

.subckt channel vdd vss e_in out vref vc ibias pulse iso inj_en gain en settle

xbias vdd vss ibias ib_pre ib_s2 ib_buf ib_aux ib_vc bias
xvctl vdd vss vc vcb ib_vc vref vctl
xinj  vdd vss e_in in inj pulse vref iso inj_en injector
xpre  vdd vss in inj x pre_out pre_out vref vcb ib_pre pre_core
xgcr  vdd vss x pre_out vref vcb ib_aux settle gcr
xs2   vdd vss pre_out s2_out vref ib_s2 gain stage2
xbuf  vdd vss s2_out out out en ib_buf buffer

* estimated wire loads
cw_pre     pre_out vss  40f
cw_s2      s2_out  vss  30f
cw_ibpre   ib_pre  vss  20f
cw_ibs2    ib_s2   vss  20f
cw_ibbuf   ib_buf  vss  20f
cw_ibaux   ib_aux  vss  20f
cw_ibvc    ib_vc   vss  20f
cw_vcb     vcb     vss  20f

.ends channel
