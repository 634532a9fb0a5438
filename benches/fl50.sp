fl50 low cut-off at the 50 Hz setting
* ---------------------------------------------------------------------------
* fl50.sp   low cut-off at the typical-corner vc for 50 Hz
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0.0875 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc
* power-on at the deck's own setting: from the 0 V power-on, one mismatch
* sample at tt found no operating point at 0.0875 V
.param vc_on=0.0875
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
ac dec 20 0.5 1e4
set wr_singlescale
set wr_vecnames
wrdata fl50.dat v(out)
.endc
.end
