quiet channel at rest for 2 s from its operating point
* ---------------------------------------------------------------------------
* quiet.sp   bus drift with no input, lowest setting
* ---------------------------------------------------------------------------
* The transient starts at the operating point with no input. A bus that
* stays where it started shows that the return's loop is stable and that
* the solver resolves its fA nodes.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp

.param vcv=0 gsel=0 esel=1 sigamp=0 tinj=10 tiso=10 tpul=10
.include benches/fixture.inc
xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p
.include benches/power_on.inc

.control
reset
* pivtol 1e-20 for this transient alone (design notes, Section 14)
option abstol=1e-11 pivtol=1e-20
tran 1m 2 0 20m
set wr_singlescale
set wr_vecnames
linearize v(out)
wrdata quiet.dat v(out)
.endc
.end
