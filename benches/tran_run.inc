* ---------------------------------------------------------------------------
* tran_run.inc   fixture and transient run shared by tran.sp and tran_hi.sp
* ---------------------------------------------------------------------------
* The including deck sets the parameters of the fixture first.
.include benches/fixture.inc
* power-on at the deck's own gain: the high gain's operating point does not
* converge at slow_cold from the low gain's state
.param g_on={gsel}
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
* pivtol 1e-20 for this transient alone (design notes, Section 14)
option abstol=1e-11 pivtol=1e-20
tran 5u 6m
let pre_start_mv = 1000*(v(xch.pre_out)[0] - v(vref)[0])
if abs(pre_start_mv) > 100
  echo "error: the transient's operating point is off, pre_out starts $&pre_start_mv mV from vref"
  quit 1
end
set wr_singlescale
set wr_vecnames
linearize v(out) v(src) v(vref)
wrdata tran.dat v(out) v(src) v(vref)
.endc
