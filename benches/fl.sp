fl low cut-off at both ends of the control-voltage range
* ---------------------------------------------------------------------------
* fl.sp   low cut-off at both ends of the vc range, 0 V and 0.3 V
* ---------------------------------------------------------------------------
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp
.param vcv=0.3 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc

* power-on at the high end, whose operating point does not converge at
* slow_cold from the low end's state; the low end follows from this one
.param vc_on=0.3
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
ac dec 20 0.01 1e4

* low end of the control-voltage range
alterparam vcv=0
reset
* a failed operating point leaves the sentinel, which fails the check
let pre_low_mv = 1e6
op
let pre_low_mv = 1000*(v(xch.pre_out) - v(vref))
if abs(pre_low_mv) > 100
  echo "error: operating point not found at vc = 0 V, pre_out is $&pre_low_mv mV from vref"
  quit 1
end
reset
ac dec 20 0.01 1e4
set wr_singlescale
set wr_vecnames
wrdata fl.dat ac1.v(out) ac2.v(out)
.endc
.end
