power supply power in record mode, buffer enabled, from a transient
* ---------------------------------------------------------------------------
* power.sp   supply power with bias currents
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
* pivtol 1e-20 for this transient alone (design notes, Section 14)
option abstol=1e-11 pivtol=1e-20
tran 2u 2m
let pre_start_mv = 1000*(v(xch.pre_out)[0] - v(vref)[0])
if abs(pre_start_mv) > 100
  echo "error: the transient's operating point is off, pre_out starts $&pre_start_mv mV from vref"
  quit 1
end
let pdd  = -v(vdd)*i(vdd)
let pref = -v(vref)*i(vrf)
let pvc  = -v(vc)*i(vvc)
let ptot = pdd + pref + pvc
meas tran p_avg avg ptot from=1m to=2m
let p_uw = 1e6*p_avg
echo "p_uw = $&p_uw"
.endc
.end
