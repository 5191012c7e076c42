trim_hold: comparator trip point with the trim bits held at a fixed code
* ==============================================================================
* trim_hold.sp           trip point with a held trim code
* ==============================================================================
* The comparator and its clock buffer run as in cal_offset, with the same
* input network and tracking loop, but the trim bits come from bench sources
* held at hold_code, so a code found at one temperature can be measured at
* another. sarmeas.drift sets hold_code and supplies models, seed and
* temperature.

.param hold_code=32
.param period=385n
.param vcm=0.5
.param step_start=6m step_floor=20u step_periods=3
.param stop=32

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 1n

vclock clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clk_src clk 50
venable enable_src 0 {vdd}
renable enable_src cmp_en 1k

* ------------------------------------------------------------------------------
* Held trim code
* ------------------------------------------------------------------------------

.param bit5={floor(hold_code/32) - 2*floor(hold_code/64)}
.param bit4={floor(hold_code/16) - 2*floor(hold_code/32)}
.param bit3={floor(hold_code/8)  - 2*floor(hold_code/16)}
.param bit2={floor(hold_code/4)  - 2*floor(hold_code/8)}
.param bit1={floor(hold_code/2)  - 2*floor(hold_code/4)}
.param bit0={hold_code           - 2*floor(hold_code/2)}

vtrim5 trim5_src 0 {bit5*vdd}
vtrim4 trim4_src 0 {bit4*vdd}
vtrim3 trim3_src 0 {bit3*vdd}
vtrim2 trim2_src 0 {bit2*vdd}
vtrim1 trim1_src 0 {bit1*vdd}
vtrim0 trim0_src 0 {bit0*vdd}
rtrim5 trim5_src trim5 10k
rtrim4 trim4_src trim4 10k
rtrim3 trim3_src trim3 10k
rtrim2 trim2_src trim2 10k
rtrim1 trim1_src trim1 10k
rtrim0 trim0_src trim0 10k

* ------------------------------------------------------------------------------
* Tracking loop
* ------------------------------------------------------------------------------
* track integrates -step for dec high and +step for dec low in every period,
* with the step decaying by e every step_periods periods down to step_floor.
* The loop is held off in the first period, because cmp_en is already high at
* the operating point and would drive track without bound. The current is
* linear in v(dec) rather than switched by a comparison, to keep steps out of
* the source.

vrun run 0 pwl(0 0 {period} 0 {period+1n} 1)
bstep step 0 v = max({step_start}*exp(-time/({step_periods}*{period})), {step_floor})
btrack 0 track i = v(run) * v(cmp_en)/{vdd} * v(step)/{period} * (1 - 2*v(dec)/{vdd})
ctrack track 0 1
rtrack track 0 1e12

* ------------------------------------------------------------------------------
* Comparator inputs
* ------------------------------------------------------------------------------
* 1 kOhm source with the 2 pF top plate of each array.

binp inp_src 0 v = {vcm} + v(track)/2
binn inn_src 0 v = {vcm} - v(track)/2
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 2p
cinn inn 0 2p

* ------------------------------------------------------------------------------
* Comparator and clock buffer
* ------------------------------------------------------------------------------
* dec and clkl carry the controller's input load, as in decision_time.

xcomp inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd 0 comparator
xclock clk cmp_en clkc clkc_b clkl vdd 0 clock_buffer
cdec dec 0 10f
cclkl clkl 0 150f

btrim trim_code 0 v = (v(trim5)>v(vdd)/2)*32 + (v(trim4)>v(vdd)/2)*16 + (v(trim3)>v(vdd)/2)*8
+ + (v(trim2)>v(vdd)/2)*4 + (v(trim1)>v(vdd)/2)*2 + (v(trim0)>v(vdd)/2)

* The output latch starts set and the reset latch precharged, because an
* operating point can leave either midway.
.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0

* The charge tolerance is cut to 1e-15 C, as in cal_offset, so that the step
* control sees the latch nodes of the comparator.
.options chgtol=1e-15
.tran 1n {stop*period} 0 2n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The trip point is the mean of track over the last 13 periods, when the step
* has reached the floor. held_code reads the bits back from the comparator pins.

.meas tran held_code find v(trim_code) at={(stop-1)*period}
.meas tran trip_v avg v(track) from={(stop-13)*period} to={stop*period}
.meas tran trip_pp pp v(track) from={(stop-13)*period} to={stop*period}
.meas tran trip_mv param='trip_v*1000'

.save v(track) v(dec) v(trim_code)

.end
