cal_offset: comparator trip point before and after start-up calibration
* ==============================================================================
* cal_offset.sp          trip point held in reset, then after calibration
* ==============================================================================
* The comparator, its clock buffer and the controller run as in the converter.
* A bench-side tracking loop moves the differential input by a shrinking step
* against each decision, so the input settles on the trip point without ever
* restarting the controller. The loop runs while the controller is held in
* reset (trim code 32) and again once cal_done has risen. During calibration
* the input difference is the planted offset vos alone, as with the cal switch
* closed.

.include ../circuits/sar_ctrl_cosim.sp

.param vdd=1.2 vref=1.0
.param period=385n
.param vcm=0.5
.param vos=0
.param step_start=16m step_floor=20u
.param trim_step_start=3.5m
.param release=12
.param restart=34
.param stop=44
.param average=2

* ------------------------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------------------------

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 1n

vclock clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 {(release+0.25)*period} 0 {(release+0.25)*period+1n} {vdd})
rreset rst_src rst_n 1k

* ------------------------------------------------------------------------------
* Tracking loops
* ------------------------------------------------------------------------------
* Each loop integrates -step for dec high and +step for dec low, over the
* periods in which the comparator is enabled. track runs while the controller
* is held in reset and track_cal from cal_done on, starting from zero. The
* step halves every period from the start of each search, a binary search,
* down to step_floor. The search in reset travels 16 mV / ln 2, about 23 mV,
* and the one after calibration about 5 mV, because the residual is small. A
* residual beyond that range still reads well above the limit. The first
* search reaches the floor after 9.6 periods and the second 7.5 periods after
* restart. Logic levels are scaled by the supply parameter, not by v(vdd),
* because an operating-point iterate that diverged once took the node to zero
* and the division stopped the run.

vfirst first 0 pwl(0 1 {release*period} 1 {release*period+1n} 0)
bstep step 0 v = v(first) * max({step_start}*pow(2, -time/{period}), {step_floor})
+ + (1 - v(first)) * max({trim_step_start}*pow(2, -max(time-{restart}*period, 0)/{period}), {step_floor})
bdone done_level 0 v = v(cal_done)/{vdd}
btrack 0 track i = v(first) * v(cmp_en)/{vdd} * v(step)/{period} * (1 - 2*v(dec)/{vdd})
btrack_cal 0 track_cal i = v(done_level) * v(cmp_en)/{vdd} * v(step)/{period} * (1 - 2*v(dec)/{vdd})
ctrack track 0 1
rtrack track 0 1e12
ctrack_cal track_cal 0 1
rtrack_cal track_cal 0 1e12

* ------------------------------------------------------------------------------
* Comparator inputs
* ------------------------------------------------------------------------------
* 1 kOhm source with the 2 pF top plate of each array.

binp inp_src 0 v = {vcm} + ({vos} + v(first)*v(track) + v(done_level)*v(track_cal))/2
binn inn_src 0 v = {vcm} - ({vos} + v(first)*v(track) + v(done_level)*v(track_cal))/2
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 2p
cinn inn 0 2p

* ------------------------------------------------------------------------------
* Comparator, clock buffer and controller
* ------------------------------------------------------------------------------

xcomp inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd 0 comparator
xclock clk cmp_en clkc clkc_b clkl vdd 0 clock_buffer
xctrl clkl rst_n dec smp cal topreset cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ vdd 0 sar_ctrl_cosim

btrim trim_code 0 v = (v(trim5)>v(vdd)/2)*32 + (v(trim4)>v(vdd)/2)*16 + (v(trim3)>v(vdd)/2)*8
+ + (v(trim2)>v(vdd)/2)*4 + (v(trim1)>v(vdd)/2)*2 + (v(trim0)>v(vdd)/2)

* The output latch starts set and the reset latch precharged, because an
* operating point can leave either midway.
.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0

* The charge tolerance is cut from ngspice's 1e-14 C to 1e-15 C, below the
* charge that the comparator's latch nodes swing. With the default the step
* control did not see them, a latch at its trip point flipped within one long
* step, and some runs stopped there with 'timestep too small'.
.options chgtol=1e-15

* A 5 ns maximum step moved the residuals of 20 samples at tt by 7 uV at
* most against 2 ns, and cut the run time by a sixth.
.tran 1n {stop*period} 0 5n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each trip point is the mean of its loop over the last 2 periods, when the
* step has reached the floor. At the floor the loop steps up and down between
* two levels, so an even count gives their midpoint. The binary search and the
* two-period mean replaced a step that decayed by e every 2 periods and a
* four-period mean (53 periods a run). On one sample at tt with +10 mV
* planted, the trimmed trip point moved by 10 uV and the untrimmed one by
* 8 uV, about half a floor step, with a sixth fewer time points.

.meas tran cal_done_s when v(done_level)=0.5 rise=1 td={(release+1)*period}
.meas tran trim_code find v(trim_code) at={(stop-1)*period}
.meas tran untrimmed_v avg v(track) from={(release-average)*period} to={release*period}
.meas tran trimmed_v avg v(track_cal) from={(stop-average)*period} to={stop*period}
.meas tran trimmed_pp pp v(track_cal) from={(stop-average)*period} to={stop*period}
.meas tran untrimmed_offset_mv param='untrimmed_v*1000'
.meas tran residual_offset_mv param='abs(trimmed_v)*1000 + 0*cal_done_s'

.save v(track) v(track_cal) v(dec) v(trim_code) v(done_level) v(inp) v(inn)

.end
