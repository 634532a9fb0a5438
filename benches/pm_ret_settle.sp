pm_ret_settle gate-current return loop gain in start-up, settle held high
* ---------------------------------------------------------------------------
* pm_ret_settle.sp   return loop phase margin with settle high
* ---------------------------------------------------------------------------
* The loop of pm_ret, opened at the same place by double injection, with
* settle held high from power-on through the operating point. In start-up
* ri is bypassed and rz sits in series with cf, so each integrator drives
* its return device as an amplifier and the loop crosses at 0.3 to 3.5 kHz.
* The sweep runs far past that, up to the preamplifier's own closed-loop
* poles.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include benches/channel_open.inc

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=1 tiso=1 tpul=1
.include benches/fixture.inc
.param trel=1 settle_dc=1
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel_open
cbus   out    0      10p
.include benches/power_on.inc

.control
set num_threads=1

* settle must still be high in the solved point
let settle_v = v(settle)
if settle_v < 0.9*v(vdd)
  echo "error: settle is $&settle_v V in the operating point, not high"
  quit 1
end

reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 1
alter @i.xch.isense[acmag] = 0
ac dec 20 1e-2 1e6
reset
alter @vsig[acmag] = 0
alter @v.xch.vsense[acmag] = 0
alter @i.xch.isense[acmag] = 1
ac dec 20 1e-2 1e6

set wr_singlescale
set wr_vecnames
wrdata ret_settle.dat ac1.v(xch.sense) ac1.i(v.xch.vsense) ac2.v(xch.sense) ac2.i(v.xch.vsense)
.endc
.end
