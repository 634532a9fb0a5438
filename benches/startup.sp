startup power-on from zero supply, then the 1 kHz gain at the lowest setting
* ---------------------------------------------------------------------------
* startup.sp   power-on and settling of the whole channel
* ---------------------------------------------------------------------------
* No operating point is solved: every node starts at 0 V (uic) and vdd,
* vref and ibias rise together over 1 ms. settle follows the supply, stays
* high for 100 ms after the ramp and is released with a 100 ns edge, which is
* the datasheet's start-up sequence. The 1 mV sine starts at 1.85 s, after
* the settling window, and the gain is read over the last 100 ms.
.include circuits/pre_core.sp
.include circuits/stage2.sp
.include circuits/channel.sp

.param vcv=0 tsig=1.85 trel=101m rsel=1

* supplies and bias from the ramp node
.include benches/ramp.inc
evdd   vdd    0      ramp   0      {vdd}
evrf   vref   0      ramp   0      {vref}
gref   vdd    ibias  ramp   0      1u
evc    vc     0      ramp   0      {vcv}

* electrode, signal from vref after the settling window
vsig   src    vref   dc 0 sin(0 1m 1k {tsig})
celec  src    elec   1n
relec  elec   e_in   10k

* controls through 1 kOhm, record mode, gain low
rgain  0      gain   1k
riso   0      iso    1k
rinj   0      inj_en 1k
een    eset   0      ramp   0      {vdd}
ren    eset   en     1k
epul   pset   0      ramp   0      0.2
rpul   pset   pulse  1k
vset   sset   0      pwl(0 0 1m {vdd} {trel} {vdd} {trel+100n} 0)
rset   sset   settle 1k

xch    vdd 0 e_in out vref vc ibias pulse iso inj_en gain en settle channel
cbus   out    0      10p

.control
option abstol=1e-11
tran 10u 2 0 50u uic
set wr_singlescale
set wr_vecnames
linearize v(out) v(src) v(vref)
wrdata startup.dat v(out) v(src) v(vref)
.endc
.end
