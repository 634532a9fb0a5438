prs_rf pseudo-resistance and follower current over the control-voltage range
* ---------------------------------------------------------------------------
* prs_rf.sp   pseudo-resistance against vc, with bias and vctl
* ---------------------------------------------------------------------------
* The bias block feeds vctl from its ib_vc output and vctl drives one
* pseudo-resistor with a at vref. vc is swept twice, with b 2 mV above and
* 2 mV below vref, and Rf is 4 mV over the change of the current into a, so
* the follower's gate current at a drops out. idd is the supply current of
* prs and vctl, iref the replica's current from vref. fl_* uses the nominal
* 750 fF, fl_mim_* the C2 of three cap_cmim units at the corner, measured here.
* The pA currents of the replica loop need an abstol far below the default.

.option gmin=1e-15 gminsteps=0 itl1=1000 itl2=1000 reltol=1e-3 vntol=1e-6 abstol=1e-16

* Starting values from the typical solution at vc = 0, without which source
* stepping fails at the first point
.nodeset v(vcb)=0.34 v(xctl.sense)=0.26 v(xctl.tail)=0.55 v(xctl.steer)=0.27
.nodeset v(xctl.lift1)=0.31 v(xctl.lift2)=0.31 v(xctl.rgate)=0.57
.nodeset v(xprs.ga)=0.57 v(xprs.gb)=0.57 v(xprs.m)=0.6

* ---------------------------------------------------------------------------
* Supplies, bias and control
* ---------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vddp    vddp    0       {vdd}
vddb    vddb    0       {vdd}
vrf     vref    0       {vref}
vvc     vc      0       0
iref    vddb    ibias   dc 1u

* the other bias outputs are parked on their own supply
xbias   vddb 0 ibias vddb vddb vddb vddb ibvc bias
xctl    vdd 0 vc vcb ibvc vref vctl

* ---------------------------------------------------------------------------
* Pseudo-resistor under test
* ---------------------------------------------------------------------------
vma     vref    a       dc 0
vdb     b       vref    dc 2m
xprs    vddp 0 a b vcb prs

* ---------------------------------------------------------------------------
* Feedback capacitor at the corner, 3 units
* ---------------------------------------------------------------------------
vc2     c2      0       dc 0 ac 1
xc2_1   c2      0       cap_cmim w=12.9u l=12.9u
xc2_2   c2      0       cap_cmim w=12.9u l=12.9u
xc2_3   c2      0       cap_cmim w=12.9u l=12.9u

.control
ac lin 1 1k 1k
let c2_ff = 1e15*abs(imag(i(vc2)))/(2*pi*1k)
echo "c2_ff = $&c2_ff"
set c2f = $&c2_ff

* ---------------------------------------------------------------------------
* Two sweeps of vc, b above and below a
* ---------------------------------------------------------------------------
dc vvc 0 0.4 0.001
set above = $curplot
alter vdb dc = -2m
dc vvc 0 0.4 0.001
let rf = 4m/abs(i(vma) - {$above}.i(vma))
let ifol_na = 1e9*abs(i(vddp))/2
let idd_na = 1e9*abs(i(vdd) + i(vddp))
let iref_na = 1e9*(i(vdb) - i(vrf) - i(vma))

* ---------------------------------------------------------------------------
* Figures at the ends of the range and at the 50 Hz setting
* ---------------------------------------------------------------------------
* low end 0 V, 50 Hz setting 0.0875 V, high end 0.3 V
meas dc rf_low_ohm find rf at=0
meas dc rf_50_ohm find rf at=0.0875
meas dc rf_high_ohm find rf at=0.3
meas dc ifol_low_na find ifol_na at=0
meas dc ifol_50_na find ifol_na at=0.0875
meas dc ifol_high_na find ifol_na at=0.3
meas dc idd_low_na find idd_na at=0
meas dc idd_50_na find idd_na at=0.0875
meas dc idd_high_na find idd_na at=0.3
meas dc iref_high_na find iref_na at=0.3
let fl_low_hz = 1/(2*pi*rf_low_ohm*750f)
let fl_50_hz = 1/(2*pi*rf_50_ohm*750f)
let fl_high_hz = 1/(2*pi*rf_high_ohm*750f)
let fl_mim_low_hz = 1/(2*pi*rf_low_ohm*$c2f*1e-15)
let fl_mim_50_hz = 1/(2*pi*rf_50_ohm*$c2f*1e-15)
let fl_mim_high_hz = 1/(2*pi*rf_high_ohm*$c2f*1e-15)
echo "fl_low_hz = $&fl_low_hz"
echo "fl_50_hz = $&fl_50_hz"
echo "fl_high_hz = $&fl_high_hz"
echo "fl_mim_low_hz = $&fl_mim_low_hz"
echo "fl_mim_50_hz = $&fl_mim_50_hz"
echo "fl_mim_high_hz = $&fl_mim_high_hz"

* datasheet curve
meas dc rf_0v05_ohm find rf at=0.05
meas dc rf_0v10_ohm find rf at=0.10
meas dc rf_0v15_ohm find rf at=0.15
meas dc rf_0v20_ohm find rf at=0.20

* vc at which fl is 50 Hz with the nominal C2
let rf50 = 1/(2*pi*50*750f)
meas dc vc_50hz_v when rf=$&rf50
.endc
.end
