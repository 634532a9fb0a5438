* ---------------------------------------------------------------------------
* fixture.inc   channel testbench fixture shared by the channel decks
* ---------------------------------------------------------------------------
* The including deck sets the mode before the include: vcv (control
* voltage), gsel (gain pin), esel (en), sigamp (sine amplitude at 1 kHz),
* and the test sequence, tinj (inj_en rises), tiso (iso rises) and tpul
* (pulse pin falls from 200 mV to vss). A time past the run's end leaves
* that control in record mode.
*
* Each deck includes benches/power_on.inc after this file: the channel is
* powered up from zero with rsel = 1 (supplies ramped over 1 ms, settle
* high until trel, test sequence idle), and the deck's operating point is
* then solved with rsel = 0 from the node voltages at the end of that run.
* The power-on run is made at the gain g_on and vc = vc_on whatever the
* deck's setting (low gain and 0 V, unless the deck sets them after this
* include). The deck
* instantiates the channel as xch, with the 10 pF bus on out.
* iso_dc, inj_dc and pul_ac put the operating point and the AC runs in test
* mode (the long-wait bench). settle_dc holds settle high in the operating
* point, and a trel past the run's end keeps it high through the power-on.
.param rsel=1 trel=95m vc_on=0 g_on=0 iso_dc=0 inj_dc=0 pul_ac=0 settle_dc=0

* supplies and bias from the ramp node, with the ammeters vdd, vrf and vvc
.include benches/ramp.inc
evdd   vdd_s  0      ramp   0      {vdd}
vdd    vdd    vdd_s  0
evrf   vref_s 0      ramp   0      {vref}
vrf    vref   vref_s 0
evc    vc_s   0      ramp   0      {rsel*vc_on+(1-rsel)*vcv}
vvc    vc     vc_s   0
gref   vdd    ibias  ramp   0      1u

* electrode: 10 kOhm in series with 1 nF, signal from vref
vsig   src    vref   dc 0 ac 1 sin(0 {sigamp*(1-rsel)} 1k)
celec  src    elec   1n
relec  elec   e_in   10k

* controls through 1 kOhm with real edges
egain  gset   0      ramp   0      {vdd*(gsel*(1-rsel)+g_on*rsel)}
rgain  gset   gain   1k
viso   iset   0      dc {vdd*iso_dc} pwl(0 0 {tiso} 0 {tiso+2n} {vdd*(1-rsel)})
riso   iset   iso    1k
vinj   jset   0      dc {vdd*inj_dc} pwl(0 0 {tinj} 0 {tinj+2n} {vdd*(1-rsel)})
rinj   jset   inj_en 1k
een    eset   0      ramp   0      {vdd*esel}
ren    eset   en     1k
epul   pset_r 0      ramp   0      0.2
vpul   pset   pset_r dc 0 ac {pul_ac} pwl(0 0 {tpul} 0 {tpul+100n} {-0.2*(1-rsel)})
rpul   pset   pulse  1k
vset   sset   0      dc {vdd*settle_dc} pwl(0 0 1m {vdd*rsel} {trel} {vdd*rsel} {trel+100n} 0)
rset   sset   settle 1k

* starting values and iteration limit of the operating point: Newton
* creeps on the fA nodes, and at slow_cold some mismatch samples need
* up to a few thousand iterations from the power-on state (1000 were too few)
.option itl1=5000
.include benches/nodesets.inc
