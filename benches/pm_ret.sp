pm_ret gate-current return loop gain, loop opened at the sense input
* ---------------------------------------------------------------------------
* pm_ret.sp   return loop phase margin at both ends of the vc range
* ---------------------------------------------------------------------------
* Tian's double injection at the return's sense input, where the sink and
* the source paths both leave pre_out. The break is loaded by the
* integrators' pseudo-resistors and driven by the preamplifier OTA, so a
* single voltage ratio would not give the loop gain. The sweep starts far
* below the crossing, where the integrators still have their OTAs' finite
* DC gain.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include benches/channel_open.inc

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel_open
cbus   out    0      10p
.include benches/power_on.inc

.control
set num_threads=1

* low end of the control-voltage range, electrode source silent
reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 1
alter @i.xch.isense[acmag] = 0
ac dec 20 1e-6 1e3
reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 0
alter @i.xch.isense[acmag] = 1
ac dec 20 1e-6 1e3

* high end of the control-voltage range
alterparam vcv=0.3
reset
* a failed operating point leaves the sentinel, which fails the check
let pre_high_mv = 1e6
op
let pre_high_mv = 1000*(v(xch.pre_out) - v(vref))
if abs(pre_high_mv) > 100
  echo "error: operating point not found at vc = 0.3 V, pre_out is $&pre_high_mv mV from vref"
  quit 1
end
reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 1
alter @i.xch.isense[acmag] = 0
ac dec 20 1e-6 1e3
reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 0
alter @i.xch.isense[acmag] = 1
ac dec 20 1e-6 1e3

set wr_singlescale
set wr_vecnames
wrdata ret.dat ac1.v(xch.sense) ac1.i(v.xch.vsense) ac2.v(xch.sense) ac2.i(v.xch.vsense) ac3.v(xch.sense) ac3.i(v.xch.vsense) ac4.v(xch.sense) ac4.i(v.xch.vsense)
.endc
.end
