model_dac_step: top-plate step of the MSB groups and hold leakage of each plate
* ==============================================================================
* model_dac_step.sp      MSB step on the top plates, hold leakage
* ==============================================================================
* The front end samples for two periods with the bottom plates at the first
* trial code (N array 512, P array 511) and holds for six, while the
* comparator decides in every period as in a conversion. The MSB group of
* each array then switches (dn9 falls, dp9 rises). The step that each top
* plate takes, over the swing of its MSB bottom plate, gives the plate's
* whole capacitance once the group's own capacitance is known from
* model_caps. After the step the comparator decides again for six periods,
* with both plates near the common mode, which gives the leakage at mid level.
* The blocks are placed in the converter's order, so each draws the mismatch
* that it has in the converter at the same seed.

.param rsrc=500 rlogic=500 tedge=1n
.param vin_p=0.05 vin_n=0.95
.param period=385n tsample=10n
.param topen={tsample + 2*period}
.param tstep={topen + 6*period}
.param tmid={tstep + period}
.param tstop={tmid + 6*period}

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
* Inputs and controller lines
* ------------------------------------------------------------------------------
* vinp is the low input, so the MSB step brings both plates towards the
* common mode as a conversion does. The other way round the step drove topn
* about 0.45 V below vss and topp above the supply.

vinp    vinp_src 0 {vin_p}
vinn    vinn_src 0 {vin_n}
rinp    vinp_src vinp {rsrc}
rinn    vinn_src vinn {rsrc}

* clk is high in the first half of each period, as the comparator resets and
* the DAC settles, and low while the comparator decides. cmp_en falls one
* period before the step, so clock_buffer holds the comparator in its reset
* phase through the step, and rises again one period after it. A comparator that kept deciding moved both plates
* by about 1.2 mV in common mode as its tail recharged towards the new plate
* levels, which put 0.25 % of opposite sign on the two capacitances. One held
* in reset for the whole hold let its floating tail rise for microseconds and
* pull about 0.1 nA into both plates through the input pair.

vclock  clk_src 0 pulse({vdd} 0 {tsample+period/2} {tedge} {tedge} {period/2-tedge} {period})
rclock  clk_src clk 50
venable enable_src 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {tstep-period} {vdd} {tstep-period+tedge} 0
+ {tmid} 0 {tmid+tedge} {vdd})
renable enable_src cmp_en 1k

vsmp    smp_src 0 pwl(0 0 {tsample} 0 {tsample+tedge} {vdd} {topen} {vdd} {topen+tedge} 0)
rsmp    smp_src smp {rlogic}
rcal    0 cal {rlogic}
rreset  0 topreset {rlogic}

* sampling code, dn = 512 and dp = 511, until the MSB groups switch
vmsbn   msbn_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vmsbp   msbp_src 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
rmsbn   msbn_src dn9 {rlogic}
rmsbp   msbp_src dp9 {rlogic}
rhigh   vdd dhigh {rlogic}
rlow    0 dlow {rlogic}

* trim code 32
vtrim   trim_high 0 {vdd}
rtrim5  trim_high trim5 10k
rtrim4  0 trim4 10k
rtrim3  0 trim3 10k
rtrim2  0 trim2 10k
rtrim1  0 trim1 10k
rtrim0  0 trim0 10k

* ------------------------------------------------------------------------------
* Front end and comparator
* ------------------------------------------------------------------------------
* The 0 V sources sense the current from the switch into each plate and from
* each plate into the comparator.

xcomp cmpp cmpn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd 0 comparator
xclock clk cmp_en clkc clkc_b clkl vdd 0 clock_buffer
vcomparep topp cmpp 0
vcomparen topn cmpn 0
xswitch vinp vinn swp swn smp cal topreset vdd 0 sample_switch
vswitchp swp topp 0
vswitchn swn topn 0
xdac topp topn dp9 dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+ dn9 dlow dlow dlow dlow dlow dlow dlow dlow dlow vref vdd 0 cdac

* wire loads as in the converter
xwire_topp  topp   0 cparasitic c=5f
xwire_topn  topn   0 cparasitic c=5f
xwire_clkc  clkc   0 cparasitic c=5f
xwire_clkcb clkc_b 0 cparasitic c=5f
xwire_dec   dec    0 cparasitic c=5f
xload_clkl  clkl   0 cparasitic c=150f

* ------------------------------------------------------------------------------
* Charge integrators
* ------------------------------------------------------------------------------
* The current that enters each plate from the switch and the comparator is
* integrated onto 1 pF (1 V per pC) by the simulator's own method, so the
* comparator's kickback cancels over whole periods.

fswitchp 0 chargep vswitchp 1
fgatep   chargep 0 vcomparep 1
fswitchn 0 chargen vswitchn 1
fgaten   chargen 0 vcomparen 1
cchargep chargep 0 1p
cchargen chargen 0 1p
rchargep chargep 0 1e12
rchargen chargen 0 1e12

.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0

.save v(topp) v(topn) v(chargep) v(chargen) v(xdac.pb9) v(xdac.nb9)

* At ff_hot, samples 7 and 8 of the sign-off run stopped with 'timestep too
* small' at the clock edge 2.5 periods after the switch opened, with a 10 ns
* maximum step and the default charge tolerance. The step after that edge
* failed its Newton iteration and every shorter retry started from the
* diverged iterate (calibration convergence record). A charge tolerance of
* 1e-15 C alone, as in cal_offset and model_trip, did not move the failure in
* sample 7; with a 5 ns maximum step both samples ran through. The shorter
* hold (six periods, four-period windows, before ten and seven) keeps the run
* time, and moved the leakage figures of samples 1 and 8 at ff_hot by 0.3 %
* at most against the seven-period windows.
.options chgtol=1e-15
.tran 0.1n {tstop} 0 5n

.control
run

* ------------------------------------------------------------------------------
* Hold leakage
* ------------------------------------------------------------------------------
* Values are read at the last time point before each instant. The window
* runs over four whole periods, from the end of the reset half before the
* second decision after the switch opens, so the comparator's kickback
* cancels. The leakage is taken from the charge that enters each plate and
* includes the gate current of the input pair while it decides. The voltage
* drift is printed beside it only. The plate voltage drifts by itself in
* transient, because 1024 cap_cmim units held at 0.5 V pass about 46 pA
* under gear and 90 pA under trap with no device current behind it, and the
* figure changes with the time step. The times follow the parameters above.

let period = 385n
let open = 10n + 2*period
let points = length(time)
let first = floor(mean(time le (open + 1.5*period - 5n))*points + 0.5) - 1
let last = floor(mean(time le (open + 5.5*period - 5n))*points + 0.5) - 1
let span = time[last] - time[first]
let leak_p_a = 1p*(v(chargep)[last] - v(chargep)[first]) / span
let leak_n_a = 1p*(v(chargen)[last] - v(chargen)[first]) / span
let drift_p_v_per_s = (v(topp)[last] - v(topp)[first]) / span
let drift_n_v_per_s = (v(topn)[last] - v(topn)[first]) / span
let window_start = time[first]
let window_stop = time[last]
meas tran plate_p_v avg v(topp) from=$&window_start to=$&window_stop
meas tran plate_n_v avg v(topn) from=$&window_start to=$&window_stop

* the same over four whole periods after the step, plates near mid level
let mid_first = floor(mean(time le (open + 8.5*period - 5n))*points + 0.5) - 1
let mid_last = floor(mean(time le (open + 12.5*period - 5n))*points + 0.5) - 1
let mid_span = time[mid_last] - time[mid_first]
let leak_mid_p_a = 1p*(v(chargep)[mid_last] - v(chargep)[mid_first]) / mid_span
let leak_mid_n_a = 1p*(v(chargen)[mid_last] - v(chargen)[mid_first]) / mid_span
let mid_start = time[mid_first]
let mid_stop = time[mid_last]
meas tran plate_mid_p_v avg v(topp) from=$&mid_start to=$&mid_stop
meas tran plate_mid_n_v avg v(topn) from=$&mid_start to=$&mid_stop

* ------------------------------------------------------------------------------
* MSB step
* ------------------------------------------------------------------------------
* From 5 ns before the step to one period later, before the comparator
* decides again.

let before = floor(mean(time le (open + 6*period - 5n))*points + 0.5) - 1
let after = floor(mean(time le (open + 7*period - 5n))*points + 0.5) - 1
let step_p_v = v(topp)[after] - v(topp)[before]
let step_n_v = v(topn)[after] - v(topn)[before]
let swing_p_v = v(xdac.pb9)[after] - v(xdac.pb9)[before]
let swing_n_v = v(xdac.nb9)[after] - v(xdac.nb9)[before]
print leak_p_a leak_n_a leak_mid_p_a leak_mid_n_a drift_p_v_per_s drift_n_v_per_s
print step_p_v step_n_v swing_p_v swing_n_v
.endc

.end
