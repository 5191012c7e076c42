model_caps: capacitance of every binary group of both arrays
* ==============================================================================
* model_caps.sp          capacitance of each group of both arrays
* ==============================================================================
* Both top plates are held at vcm through 100 Ohm. The data inputs of group k
* of both arrays rise together, bit 9 first, one group every tgroup, and the
* charge that each array's top port takes is integrated over the group's
* window and divided by the swing of the group's bottom plate.
* An idle comparator and clock buffer and the open sampling switch are placed
* ahead of the arrays, as in the converter. ngspice draws the mismatch of each
* instance in netlist order, so this order gives the arrays the draw that they
* have in the converter and in model_dac_step at the same seed.

.param vcm=0.5
.param tgroup=100n tedge=1n
.param rsrc=100 rlogic=500

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsupply    vdd_src  0 {vdd}
rsupply    vdd_src  vdd 1
csupply    vdd      0 1n

vreference vref_src 0 {vref}
rreference vref_src vref 20
creference vref     0 1n

* ------------------------------------------------------------------------------
* Top plates and switch lines
* ------------------------------------------------------------------------------

vtop       top_src  0 {vcm}
rtopp      top_src  topp {rsrc}
rtopn      top_src  topn {rsrc}
rinp       top_src  vinp {rlogic}
rinn       top_src  vinn {rlogic}
rsmp       0 smp      {rlogic}
rcal       0 cal      {rlogic}
rreset     0 topreset {rlogic}

* ------------------------------------------------------------------------------
* Data inputs, group 9 rises at tgroup, group 0 at 10 tgroup
* ------------------------------------------------------------------------------

vbit9 bit9 0 pwl(0 0 {1*tgroup}  0 {1*tgroup+tedge}  {vdd})
vbit8 bit8 0 pwl(0 0 {2*tgroup}  0 {2*tgroup+tedge}  {vdd})
vbit7 bit7 0 pwl(0 0 {3*tgroup}  0 {3*tgroup+tedge}  {vdd})
vbit6 bit6 0 pwl(0 0 {4*tgroup}  0 {4*tgroup+tedge}  {vdd})
vbit5 bit5 0 pwl(0 0 {5*tgroup}  0 {5*tgroup+tedge}  {vdd})
vbit4 bit4 0 pwl(0 0 {6*tgroup}  0 {6*tgroup+tedge}  {vdd})
vbit3 bit3 0 pwl(0 0 {7*tgroup}  0 {7*tgroup+tedge}  {vdd})
vbit2 bit2 0 pwl(0 0 {8*tgroup}  0 {8*tgroup+tedge}  {vdd})
vbit1 bit1 0 pwl(0 0 {9*tgroup}  0 {9*tgroup+tedge}  {vdd})
vbit0 bit0 0 pwl(0 0 {10*tgroup} 0 {10*tgroup+tedge} {vdd})

rdp9 bit9 dp9 {rlogic}
rdp8 bit8 dp8 {rlogic}
rdp7 bit7 dp7 {rlogic}
rdp6 bit6 dp6 {rlogic}
rdp5 bit5 dp5 {rlogic}
rdp4 bit4 dp4 {rlogic}
rdp3 bit3 dp3 {rlogic}
rdp2 bit2 dp2 {rlogic}
rdp1 bit1 dp1 {rlogic}
rdp0 bit0 dp0 {rlogic}
rdn9 bit9 dn9 {rlogic}
rdn8 bit8 dn8 {rlogic}
rdn7 bit7 dn7 {rlogic}
rdn6 bit6 dn6 {rlogic}
rdn5 bit5 dn5 {rlogic}
rdn4 bit4 dn4 {rlogic}
rdn3 bit3 dn3 {rlogic}
rdn2 bit2 dn2 {rlogic}
rdn1 bit1 dn1 {rlogic}
rdn0 bit0 dn0 {rlogic}

* ------------------------------------------------------------------------------
* Comparator, switch and arrays
* ------------------------------------------------------------------------------
* The 0 V sources sense the current into each array's top port alone, so the
* switch's leakage into the held plates stays out of the charge.

xcomp 0 0 0 vdd 0 0 0 0 0 0 dec vdd 0 comparator
xclock 0 0 clkc clkc_b clkl vdd 0 clock_buffer
xswitch vinp vinn topp topn smp cal topreset vdd 0 sample_switch
vsensep arrayp topp 0
vsensen arrayn topn 0
xdac arrayp arrayn dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd 0 cdac

xwire_topp topp 0 cparasitic c=5f
xwire_topn topn 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Charge integrators
* ------------------------------------------------------------------------------
* Each port current is copied onto 1 pF, so the charge is integrated by the
* simulator's own method and reads 1 V per pC. The trapezoidal sum of
* .meas integ over the saved points read the unit group about 4 % low.

fchargep 0 chargep vsensep 1
fchargen 0 chargen vsensen 1
cchargep chargep 0 1p
cchargen chargen 0 1p
rchargep chargep 0 1e12
rchargen chargen 0 1e12

.save v(chargep) v(chargen) v(vref)
+ v(xdac.pb9) v(xdac.pb8) v(xdac.pb7) v(xdac.pb6) v(xdac.pb5)
+ v(xdac.pb4) v(xdac.pb3) v(xdac.pb2) v(xdac.pb1) v(xdac.pb0)
+ v(xdac.nb9) v(xdac.nb8) v(xdac.nb7) v(xdac.nb6) v(xdac.nb5)
+ v(xdac.nb4) v(xdac.nb3) v(xdac.nb2) v(xdac.nb1) v(xdac.nb0)

* The idle comparator's latches start set and precharged, because an
* operating point can leave them midway.
.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0

.tran 0.1n {11*tgroup} 0 2n

.control
run

* ------------------------------------------------------------------------------
* Charge and swing of each group
* ------------------------------------------------------------------------------
* Windows run from 5 ns before a group's edge to 5 ns before the next, and
* the times follow tgroup above. Values are read at the last time point
* before each window end. meas would round them to six digits, which loses
* the unit group against the charge that the integrators already hold.
* Each array port passes a steady 46 pA or so in transient with no device
* current behind it (see model_dac_step), which read every group about
* 4.5 aF low. Its rate is taken over the quiet time before the first edge
* and taken off every window. A group is printed only if its bottom plates
* swung by more than half the reference.

let tgroup = 100n
let index = 1
let points = length(time)
meas tran reference find v(vref) at=95n
let quiet_start = floor(mean(time le 10n)*points + 0.5) - 1
let quiet_stop = floor(mean(time le 90n)*points + 0.5) - 1
let quiet_time = time[quiet_stop] - time[quiet_start]
let drift_p = (v(chargep)[quiet_stop] - v(chargep)[quiet_start]) / quiet_time
let drift_n = (v(chargen)[quiet_stop] - v(chargen)[quiet_start]) / quiet_time
print drift_p drift_n
foreach bit 9 8 7 6 5 4 3 2 1 0
  let first = floor(mean(time le (index*tgroup - 5n))*points + 0.5) - 1
  let last = floor(mean(time le ((index + 1)*tgroup - 5n))*points + 0.5) - 1
  let span = time[last] - time[first]
  let swing_p = v(xdac.pb$bit)[last] - v(xdac.pb$bit)[first]
  let swing_n = v(xdac.nb$bit)[last] - v(xdac.nb$bit)[first]
  let cp$bit = 1p*(v(chargep)[last] - v(chargep)[first] - drift_p*span) / swing_p
  let cn$bit = 1p*(v(chargen)[last] - v(chargen)[first] - drift_n*span) / swing_n
  if (swing_p > reference/2) & (swing_n > reference/2)
    print cp$bit cn$bit
  end
  let index = index + 1
end
.endc

.end
