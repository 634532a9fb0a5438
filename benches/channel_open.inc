* ---------------------------------------------------------------------------
* channel_open.inc   the channel with its two loops open for injection
* ---------------------------------------------------------------------------
* circuits/channel.sp with two of Tian's probes, each a 0 V source and a
* current source into its load side. vloop and iloop open the preamplifier
* between the OTA's output (ota) and pre_out. vsense and isense open the
* gate-current return at its sense port, which every path of that loop
* passes, with sense as the load and pre_out as the driver. Node names are
* the channel's, so the fixture's starting values apply.
* tests/test_benches.py holds the instance lines equal to the channel's.

.subckt channel_open vdd vss e_in out vref vc ibias pulse iso inj_en gain en settle

xbias vdd vss ibias ib_pre ib_s2 ib_buf ib_aux ib_vc bias
xvctl vdd vss vc vcb ib_vc vref vctl
xinj  vdd vss e_in in inj pulse vref iso inj_en injector
xpre  vdd vss in inj x pre_out ota vref vcb ib_pre pre_core
xgcr  vdd vss x sense vref vcb ib_aux settle gcr
xs2   vdd vss pre_out s2_out vref ib_s2 gain stage2
xbuf  vdd vss s2_out out out en ib_buf buffer

* probes, AC set by the deck
vloop  pre_out ota  dc 0 ac 0
iloop  vss  pre_out dc 0 ac 0
vsense sense pre_out dc 0 ac 0
isense vss  sense dc 0 ac 0

* estimated wire loads
cw_pre     pre_out vss  40f
cw_s2      s2_out  vss  30f
cw_ibpre   ib_pre  vss  20f
cw_ibs2    ib_s2   vss  20f
cw_ibbuf   ib_buf  vss  20f
cw_ibaux   ib_aux  vss  20f
cw_ibvc    ib_vc   vss  20f
cw_vcb     vcb     vss  20f

.ends channel_open
