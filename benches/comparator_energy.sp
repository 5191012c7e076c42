energy per comparison of the comparator
* ==============================================================================
* comparator_energy.sp   comparator energy per comparison
* ==============================================================================
* The comparator has its own supply source. The clock buffer runs from
* another, and only the charge that it pushes into clkc and clkc_b is
* counted, at the supply voltage. The controller clock load on clkl belongs
* to the buffer and is left out.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vddc  vddc  0 {vdd}
Vss   vss   0 0

* ------------------------------------------------------------------------------
* Clock, 2.6 MHz, low half is the evaluation
* ------------------------------------------------------------------------------
Vclk  clk_s 0 pulse({vdd} 0 192.3n 1n 1n 191.3n 384.6n)
Rclk  clk_s clk   100
Ven   en_s  0 {vdd}
Ren   en_s  cmp_en 1k

* ------------------------------------------------------------------------------
* Inputs, +1 mV and -1 mV on alternate periods
* ------------------------------------------------------------------------------
Vinp  inp_s 0 pwl(0 0.475 480n 0.475 481n 0.5005 865n 0.5005 866n 0.4995
+                 1249n 0.4995 1250n 0.5005 1634n 0.5005 1635n 0.4995
+                 2019n 0.4995 2020n 0.5005)
Vinn  inn_s 0 pwl(0 0.525 480n 0.525 481n 0.4995 865n 0.4995 866n 0.5005
+                 1249n 0.5005 1250n 0.4995 1634n 0.4995 1635n 0.5005
+                 2019n 0.5005 2020n 0.4995)
Rinp  inp_s inp 1k
Rinn  inn_s inn 1k
Ctopp inp   0   2p
Ctopn inn   0   2p

* ------------------------------------------------------------------------------
* Trim at code 32
* ------------------------------------------------------------------------------
Vt1   t_hi  0 {vdd}
Rt5   t_hi  trim5 10k
Rt4   0     trim4 10k
Rt3   0     trim3 10k
Rt2   0     trim2 10k
Rt1   0     trim1 10k
Rt0   0     trim0 10k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xbuf  clk cmp_en clkc_d clkc_b_d clkl vdd vss clock_buffer
Vsc   clkc_d   clkc   0
Vscb  clkc_b_d clkc_b 0
Xdut  inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vddc vss comparator
Cdec  dec   0   10f
Cclkl clkl  0   150f

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.en)={vdd} v(xdut.en_b)=0

.control
set num_threads=1
save vddc#branch vsc#branch vscb#branch dec vdd
tran 20p 2150n 0 0.2n

* ------------------------------------------------------------------------------
* Charge over four whole periods
* ------------------------------------------------------------------------------
* The window runs from 10 ns before the second evaluation to 10 ns before
* the sixth. Pin charge counts only while it flows into the comparator.
meas tran supply find v(vdd) at=10n
let from = 192.3n + 384.6n - 10n
let to = from + 4*384.6n
let clock_in = (i(vsc) + abs(i(vsc)))/2
let clock_b_in = (i(vscb) + abs(i(vscb)))/2
let core_in = -i(vddc)
meas tran core_charge integ core_in from=$&from to=$&to
meas tran clock_charge integ clock_in from=$&from to=$&to
meas tran clock_b_charge integ clock_b_in from=$&from to=$&to

* ------------------------------------------------------------------------------
* Idle share of the core charge
* ------------------------------------------------------------------------------
* The core current settles within 100 ns of each clock edge, so its mean over
* the last 90 ns of each half period is the idle current (leakage and static
* paths), and the rest of the core charge is switched.
let eval_from = from + 10n + 100n
let eval_to = eval_from + 90n
let reset_from = eval_from + 192.3n
let reset_to = reset_from + 90n
meas tran idle_eval avg core_in from=$&eval_from to=$&eval_to
meas tran idle_reset avg core_in from=$&reset_from to=$&reset_to

* ------------------------------------------------------------------------------
* Decisions in the window
* ------------------------------------------------------------------------------
* dec must follow the input in every period, or no figure is printed.
let half = supply/2
let ok = 1
let k = 1
while k <= 4
  let expect = supply*(k - 2*floor(k/2))
  let late = 384.6n*k + 192.3n + 185n
  meas tran level find v(dec) at=$&late
  if abs(level - expect) > half/2
    let ok = 0
  end
  let k = k + 1
end

if ok = 1
  let energy_fj = supply*(core_charge + clock_charge + clock_b_charge)/4*1e15
  let core_fj = supply*core_charge/4*1e15
  let clock_pins_fj = supply*(clock_charge + clock_b_charge)/4*1e15
  echo "energy_fj = $&energy_fj"
  echo "core_fj = $&core_fj"
  echo "clock_pins_fj = $&clock_pins_fj"
  let idle_fj = supply*(idle_eval + idle_reset)*192.3n*1e15
  let switched_fj = core_fj - idle_fj
  echo "idle_fj = $&idle_fj"
  echo "switched_fj = $&switched_fj"
end
.endc

.end
