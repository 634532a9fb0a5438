noise input-referred noise, input at vref through the electrode
* ---------------------------------------------------------------------------
* noise.sp   output noise 10 Hz to 10 kHz over midband gain
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
ac lin 1 1k 1k
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(out)
reset
noise v(out) vsig dec 40 10 10k 1
setplot noise1
wrdata noise.dat onoise_spectrum

* integrated contribution of every device and mechanism
setplot noise2
print all > summary.txt
.endc
.end
