* ---------------------------------------------------------------------------
* bias.sp   cascoded NMOS mirror bank for the block references
* ---------------------------------------------------------------------------
* The reference leg is cascoded the same way as the outputs. The resistor
* lifts ibias above the mirror gate line g, and the cascode gates take
* ibias, so the mirror drains in every leg sit near 0.15 V and match. The
* outputs stay in saturation down to about 0.3 V.

.subckt bias vdd vss ibias ib_pre ib_s2 ib_buf ib_aux ib_vc

* ---------------------------------------------------------------------------
* Reference leg
* ---------------------------------------------------------------------------
xrlift  ibias  g      vss   rhigh w=0.5u l=46u             $ 150 kOhm, 0.15 V at 1 uA
xmcr    g      ibias  sr    vss   sg13_lv_nmos w=4u   l=1u  ng=4   $ same density as every output cascode
xmr     sr     g      vss   vss   sg13_lv_nmos w=4u   l=4u  ng=4   $ 1 uA diode, four 1/4 units, long for matching

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
xmcpre  ib_pre ibias  spre  vss   sg13_lv_nmos w=4u   l=1u  ng=4   $ cascode, matches xmcr
xmpre   spre   g      vss   vss   sg13_lv_nmos w=4u   l=4u  ng=4   $ 1 uA, equal to xmr
xmcs2   ib_s2  ibias  ss2   vss   sg13_lv_nmos w=1u   l=1u         $ cascode, a quarter of xmcr
xms2    ss2    g      vss   vss   sg13_lv_nmos w=1u   l=4u         $ 250 nA, one unit of xmr
xmcbuf  ib_buf ibias  sbuf  vss   sg13_lv_nmos w=1u   l=1u         $ cascode, a quarter of xmcr
xmbuf   sbuf   g      vss   vss   sg13_lv_nmos w=1u   l=4u         $ 250 nA, one unit of xmr
xmcaux  ib_aux ibias  saux  vss   sg13_lv_nmos w=1u   l=1u         $ cascode, a quarter of xmcr
xmaux   saux   g      vss   vss   sg13_lv_nmos w=1u   l=4u         $ 250 nA, one unit of xmr
* ib_vc, 25 nA from ten units in series. A single 1/40 um device gives 40
* to 62 nA over the corners, the stack 24.3 to 25.8 nA.
xmcvc   ib_vc  ibias  svc0  vss   sg13_lv_nmos w=1u   l=1u         $ cascode, a quarter of xmcr
xmvc1   svc0   g      svc1  vss   sg13_lv_nmos w=1u   l=4u         $ one unit of xmr, 1/10 of its current in series
xmvc2   svc1   g      svc2  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc3   svc2   g      svc3  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc4   svc3   g      svc4  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc5   svc4   g      svc5  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc6   svc5   g      svc6  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc7   svc6   g      svc7  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc8   svc7   g      svc8  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc9   svc8   g      svc9  vss   sg13_lv_nmos w=1u   l=4u         $ in series
xmvc10  svc9   g      vss   vss   sg13_lv_nmos w=1u   l=4u         $ in series

.ends bias
