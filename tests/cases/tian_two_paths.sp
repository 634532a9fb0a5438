probe test, loaded break with two paths out of the load node
* ---------------------------------------------------------------------------
* tian_two_paths.sp   integrator and resistor paths from one loaded node
* ---------------------------------------------------------------------------
* The probe sits like the return's, with sense as the load and pre_out as
* the driver. From sense an integrator (g1 onto ci, leaked by ri) and a
* resistor rl both feed the virtual ground sum, and hd turns the summed
* current into -rt i(vsum), which ro carries back to pre_out.
*
* With the loop closed, sense carries rl, cx and cd against ro, so
*   i(vsum)    = v(sense) (1/rl + gm1 gm2 ri/(1 + s ri ci))
*   v(pre_out) = -rt i(vsum) rl/(ro + rl) / (1 + s (ro||rl)(cd + cx))
* and the loop gain is
*   T(s) = rt (1/rl + gm1 gm2 ri/(1 + s ri ci)) rl/(ro + rl)
*          / (1 + s (ro||rl)(cd + cx))
* T(0) is 1500.5, |T| falls through 1 at 0.146 Hz and the margin is 53.1
* degrees. Because ro equals rl, the voltage ratio of the first run alone
* reads about 2 T + 1 and a margin near 77 degrees.

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
g1     0       ni      sense   0       3n
ri     ni      0       1t
ci     ni      0       1n
g2     0       sum     ni      0       1n
rl     sense   sum     1g
cx     sense   0       1n
vsum   sum     0       dc 0
hd     0       dr      vsum    1g
ro     dr      pre_out 1g
cd     pre_out 0       2n

* ---------------------------------------------------------------------------
* Probe
* ---------------------------------------------------------------------------
vsense sense   pre_out dc 0 ac 0
isense 0       sense   dc 0 ac 0

.control
set num_threads=1
alter @vsense[acmag] = 1
alter @isense[acmag] = 0
ac dec 20 1e-6 1e3
alter @vsense[acmag] = 0
alter @isense[acmag] = 1
ac dec 20 1e-6 1e3
set wr_singlescale
set wr_vecnames
wrdata tian.dat ac1.v(sense) ac1.i(vsense) ac2.v(sense) ac2.i(vsense) ac1.v(pre_out)
.endc
.end
