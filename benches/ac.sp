ac midband gain and high cut-off, gain pin low and high
* ---------------------------------------------------------------------------
* ac.sp   channel gain and high cut-off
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
let out_offset_mv = 1000*(v(out) - v(vref))
echo "out_offset_mv = $&out_offset_mv"
reset
ac dec 20 0.1 1e6

* gain pin high
alterparam gsel=1
reset
op
* a failed operating point leaves an empty plot, so the sentinel stays
let pre_high_mv = 1e6
let pre_high_mv = 1000*(v(xch.pre_out) - v(vref))
if abs(pre_high_mv) > 100
  echo "error: operating point not found at gain high, pre_out is $&pre_high_mv mV from vref"
  quit 1
end
reset
ac dec 20 0.1 1e6
set wr_singlescale
set wr_vecnames
wrdata ac.dat ac1.v(out) ac2.v(out)
.endc
.end
