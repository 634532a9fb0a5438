step test-mode step on the bus
* ---------------------------------------------------------------------------
* step.sp   injected test charge read on the bus
* ---------------------------------------------------------------------------
* Record mode settled, with the pulse pin idling at 200 mV. inj_en is raised
* first, while the electrode still holds node in, so the selector's swing
* is absorbed there. Then iso is asserted and the pulse pin falls to vss,
* which gives an upward step of Vpulse*Cinj/C2 at pre_out.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=100u tiso=300u tpul=1m
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
option abstol=1e-11
tran 0.5u 1.3m
let pre_start_mv = 1000*(v(xch.pre_out)[0] - v(vref)[0])
if abs(pre_start_mv) > 100
  echo "error: the transient's operating point is off, pre_out starts $&pre_start_mv mV from vref"
  quit 1
end
set wr_singlescale
set wr_vecnames
linearize v(out) v(pset)
wrdata step.dat v(out) v(pset)
.endc
.end
