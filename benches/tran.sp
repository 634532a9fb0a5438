tran whole channel in transient, 1 mV at 1 kHz through the electrode
* ---------------------------------------------------------------------------
* tran.sp   electrode to bus gain in the time domain
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0 gsel=0 esel=1 sigamp=1m tinj=1 tiso=1 tpul=1
.include benches/tran_run.inc
.end
