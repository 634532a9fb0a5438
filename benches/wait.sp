wait test-mode step after a long wait with the electrode isolated
* ---------------------------------------------------------------------------
* wait.sp   step gain in test mode after iso has been held for long
* ---------------------------------------------------------------------------
* After several rb C1 (rb C1 is 1 to 10 s) with iso and inj_en high, node
* in has settled to vref plus its leakage times rb. A transient of that
* length cannot resolve node in (design notes, Section 4), so the state is
* taken as the test-mode operating point, and the step as the small-signal
* gain from the pulse pin to the bus at 1 kHz, compared with Cinj/C2 from
* the drawn units.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=10 tiso=10 tpul=10
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
* test mode, held
alterparam iso_dc=1
alterparam inj_dc=1
alterparam pul_ac=1
reset
op
* a failed operating point leaves an empty plot, so the sentinel stays
let wait_pre_mv = 1e6
let wait_pre_mv = 1000*(v(xch.pre_out) - v(vref))
let in_offset_mv = 1000*(v(xch.in) - v(vref))
echo "wait_pre_mv = $&wait_pre_mv"
echo "in_offset_mv = $&in_offset_mv"
if abs(wait_pre_mv) > 100
  echo "error: test-mode operating point not found, pre_out is $&wait_pre_mv mV from vref"
  quit 1
end
reset
alter @vsig[acmag] = 0
ac lin 1 1k 1k
set wr_singlescale
set wr_vecnames
wrdata wait.dat v(out) v(pset)
.endc
.end
