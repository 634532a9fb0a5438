fl low cut-off at both ends of the control-voltage range
* ---------------------------------------------------------------------------
* fl.sp   low cut-off at both ends of the vc range, 0 V and 0.3 V
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc

* the low end first, from the fixture's power-on at vc = 0 V; the high end
* has a power-on run of its own, whose operating point is not the low
* end's moved (at fast_hot it is not found, and the low end is still read)
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
ac dec 20 0.01 1e4
set wr_singlescale
set wr_vecnames
wrdata fl_lo.dat ac1.v(out)

* high end of the control-voltage range from a power-on run of its own
alterparam vcv=0.3
alterparam vc_on=0.3
.endc
.include benches/power_again.inc

.control
reset
ac dec 20 0.01 1e4
wrdata fl.dat ac1.v(out) ac2.v(out)
.endc
.end
