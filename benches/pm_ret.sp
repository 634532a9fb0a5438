pm_ret gate-current return loop gain, loop opened at the sink's gate
* ---------------------------------------------------------------------------
* pm_ret.sp   return loop phase margin at both ends of the vc range
* ---------------------------------------------------------------------------
* A 0 V source in series with the sink's gate carries the injection. The
* gate draws no current, so T = -v(vg)/v(gate) is the return ratio. The
* sweep starts far below the crossing, where the servo's integrator still
* has the OTA's finite DC gain.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include benches/channel_open.inc

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel_open
cbus   out    0      10p
.include benches/power_on.inc

* the electrode source rests, only the probe drives
.control
reset
alter @vsig[acmag] = 0
alter @v.xch.vgate[acmag] = 1
ac dec 20 1e-9 1e3

* high end of the control-voltage range
alterparam vcv=0.3
reset
op
let pre_high_mv = 1000*(v(xch.pre_out) - v(vref))
if abs(pre_high_mv) > 100
  echo "error: operating point not found at vc = 0.3 V, pre_out is $&pre_high_mv mV from vref"
  quit 1
end
reset
alter @vsig[acmag] = 0
alter @v.xch.vgate[acmag] = 1
ac dec 20 1e-9 1e3
set wr_singlescale
set wr_vecnames
wrdata ret.dat ac1.v(xch.vg) ac1.v(xch.gate) ac2.v(xch.vg) ac2.v(xch.gate)
.endc
.end
