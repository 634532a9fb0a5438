fl low cut-off at both ends of the control-voltage range
* ---------------------------------------------------------------------------
* fl.sp   low cut-off at both ends of the vc range, 0 V and 0.3 V
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0.3 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc

* power-on at the high end first, whose operating point does not converge
* at slow_cold from the low end's state
.param vc_on=0.3
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
ac dec 20 0.01 1e4

* low end of the control-voltage range from a power-on run of its own
alterparam vcv=0
alterparam vc_on=0
.endc
.include benches/power_again.inc

.control
reset
ac dec 20 0.01 1e4
set wr_singlescale
set wr_vecnames
wrdata fl.dat ac1.v(out) ac2.v(out)
.endc
.end
