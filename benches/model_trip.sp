model_trip: comparator trip points at trim codes 32, 0 and 63
* ==============================================================================
* model_trip.sp          trip points at three trim codes
* ==============================================================================
* The comparator and its clock buffer run as in cal_offset, with the trim bits
* from bench sources. A bench-side binary search finds the differential input
* at which dec flips, for trim code 32, then 0, then 63, in one transient of
* 10 periods a code. Each search starts from zero input with a step of about
* 0.93 step_start, which halves after every decision, so it reaches about
* +-60 mV and ends within 60 uV.
* The comparator is placed first and the clock buffer second, as in
* cal_offset and trim_hold, so the comparator draws the mismatch that it has
* there at the same seed.

.param period=385n tedge=1n
.param vcm=0.5
.param step_start=32m
.param periods=10
.param update_start=20n update_width=80n

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* clk is high in the first half of each period, as the comparator resets,
* and low while it decides.

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 1n

vclock  clk_src 0 pulse({vdd} 0 {period/2} {tedge} {tedge} {period/2-tedge} {period})
rclock  clk_src clk 50
venable enable_src 0 {vdd}
renable enable_src cmp_en 1k

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
* Code 32 for the first search, 0 for the second and 63 for the third. The
* bits change 5 ns into the first period of a search, while the comparator
* resets.

.param second={periods*period + 5n}
.param third={2*periods*period + 5n}

vtrim_msb trim_msb 0 pwl(0 {vdd} {second} {vdd} {second+tedge} 0 {third} 0 {third+tedge} {vdd})
vtrim_low trim_low 0 pwl(0 0 {third} 0 {third+tedge} {vdd})
rtrim5 trim_msb trim5 10k
rtrim4 trim_low trim4 10k
rtrim3 trim_low trim3 10k
rtrim2 trim_low trim2 10k
rtrim1 trim_low trim1 10k
rtrim0 trim_low trim0 10k

* ------------------------------------------------------------------------------
* Binary searches
* ------------------------------------------------------------------------------
* Each search integrates -step for dec high and +step for dec low onto its own
* 1 F node, in a window early in every reset half, once the decision is
* latched. The step decays by half each period from the start of each
* search's first update, so the decisions of one search move its input by
* steps in the ratio 1/2. Each search takes the updates of periods 1 to 10
* after its start, the last of them after the next search has taken the
* input.

vupdate update 0 pulse(0 1 {period+update_start} {tedge} {tedge} {update_width} {period})
vsearch32 search32 0 pwl(0 1 {periods*period} 1 {periods*period+tedge} 0)
vsearch0  search0  0 pwl(0 0 {periods*period} 0 {periods*period+tedge} 1
+                        {2*periods*period} 1 {2*periods*period+tedge} 0)
vsearch63 search63 0 pwl(0 0 {2*periods*period} 0 {2*periods*period+tedge} 1)
vgate32 gate32 0 pwl(0 0 {period} 0 {period+tedge} 1
+                    {(periods+1)*period} 1 {(periods+1)*period+tedge} 0)
vgate0  gate0  0 pwl(0 0 {(periods+1)*period} 0 {(periods+1)*period+tedge} 1
+                    {(2*periods+1)*period} 1 {(2*periods+1)*period+tedge} 0)
vgate63 gate63 0 pwl(0 0 {(2*periods+1)*period} 0 {(2*periods+1)*period+tedge} 1)

bstep step 0 v = {step_start} * (v(gate32) * pow(2, -(time - {period+update_start})/{period})
+ + v(gate0) * pow(2, -(time - {(periods+1)*period+update_start})/{period})
+ + v(gate63) * pow(2, -(time - {(2*periods+1)*period+update_start})/{period}))
bdirection direction 0 v = 1 - 2*v(dec)/{vdd}
btrip32 0 trip32 i = v(gate32) * v(update) * v(step) * v(direction) / {update_width+tedge}
btrip0  0 trip0  i = v(gate0)  * v(update) * v(step) * v(direction) / {update_width+tedge}
btrip63 0 trip63 i = v(gate63) * v(update) * v(step) * v(direction) / {update_width+tedge}
ctrip32 trip32 0 1
ctrip0  trip0  0 1
ctrip63 trip63 0 1
rtrip32 trip32 0 1e12
rtrip0  trip0  0 1e12
rtrip63 trip63 0 1e12

* ------------------------------------------------------------------------------
* Comparator inputs
* ------------------------------------------------------------------------------
* 1 kOhm source with the 2 pF top plate of each array.

bdiff diff 0 v = v(search32)*v(trip32) + v(search0)*v(trip0) + v(search63)*v(trip63)
binp inp_src 0 v = {vcm} + v(diff)/2
binn inn_src 0 v = {vcm} - v(diff)/2
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 2p
cinn inn 0 2p

* ------------------------------------------------------------------------------
* Comparator and clock buffer
* ------------------------------------------------------------------------------

xcomp inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd 0 comparator
xclock clk cmp_en clkc clkc_b clkl vdd 0 clock_buffer

* wire loads as in the converter
xwire_clkc  clkc   0 cparasitic c=5f
xwire_clkcb clkc_b 0 cparasitic c=5f
xwire_dec   dec    0 cparasitic c=5f
xload_clkl  clkl   0 cparasitic c=150f

btrim trim_code 0 v = (v(trim5)>v(vdd)/2)*32 + (v(trim4)>v(vdd)/2)*16 + (v(trim3)>v(vdd)/2)*8
+ + (v(trim2)>v(vdd)/2)*4 + (v(trim1)>v(vdd)/2)*2 + (v(trim0)>v(vdd)/2)

* The output latch starts set and the reset latch precharged, because an
* operating point can leave either midway.
* The search nodes start at zero, because the operating point left them at
* 1 kV after gmin stepping.
.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0 v(trip32)=0 v(trip0)=0 v(trip63)=0

* The charge tolerance follows cal_offset, where ngspice's default let a
* latch at its trip point flip within one long step.
.options chgtol=1e-15
.tran 1n {(3*periods+1)*period} 0 10n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each trip point is read once its last update has ended, and each code while
* its search decides. dec is 1 when vinp - vinn lies above the trip point. A
* raised code acts as a positive input, so trip_63 lies below trip_0.

.meas tran code_32 find v(trim_code) at={periods*period - 10n}
.meas tran code_0 find v(trim_code) at={2*periods*period - 10n}
.meas tran code_63 find v(trim_code) at={3*periods*period - 10n}
.meas tran trip_32 find v(trip32) at={(periods+1)*period - 10n}
.meas tran trip_0 find v(trip0) at={(2*periods+1)*period - 10n}
.meas tran trip_63 find v(trip63) at={(3*periods+1)*period - 10n}

.save v(trip32) v(trip0) v(trip63) v(diff) v(dec) v(trim_code) v(step) v(clk)

.end
