tran_hi whole channel in transient at gain high, 1 mV at 1 kHz through the electrode
* ---------------------------------------------------------------------------
* tran_hi.sp   electrode to bus gain at gain high, time domain
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0 gsel=1 esel=1 sigamp=1m tinj=1 tiso=1 tpul=1
.include benches/tran_run.inc
.end
