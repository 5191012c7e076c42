decision time of the comparator for a 1 mV input
* ==============================================================================
* decision_time.sp       comparator decision time at +-1 mV
* ==============================================================================
* The input is -50 mV in the first period and then alternates between +1 mV
* and -1 mV, so dec changes after every comparison. Each 1 mV decision is
* timed from the 50 % rise of clkc to the 50 % point of the dec change.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vss   vss   0 0

* ------------------------------------------------------------------------------
* Clock, 2.6 MHz, low half is the evaluation
* ------------------------------------------------------------------------------
Vclk  clk_s 0 pulse({vdd} 0 192.3n 1n 1n 191.3n 384.6n)
Rclk  clk_s clk   100
Ven   en_s  0 {vdd}
Ren   en_s  cmp_en 1k

* ------------------------------------------------------------------------------
* Inputs, common mode 0.5 V, through 1 kOhm onto the 2 pF DAC top plates
* ------------------------------------------------------------------------------
* Steps fall in the high half of the clock, 100 ns before each evaluation.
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
* Each sign-off configuration lists one drawn block, so the deck brings the
* files of both. Where a block is a listed cell, the sign-off netlist's copy
* wins.
.include ../circuits/comparator.sp
.include ../circuits/offset_trim.sp
.include ../circuits/clock_buffer.sp
Xbuf  clk cmp_en clkc clkc_b clkl vdd vss clock_buffer
Xdut  inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd vss comparator
Cdec  dec   0   10f
Cclkl clkl  0   150f

* SR latch starts at dec = 1, so the first, large decision is a fall.
.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.en)={vdd} v(xdut.en_b)=0

.control
set num_threads=1
save clkc dec xdut.intp xdut.intn vdd
tran 20p 2310n 0 0.2n

* ------------------------------------------------------------------------------
* Decision times
* ------------------------------------------------------------------------------
* dec must fall in the first period and then change in every period, and
* hold its value through each reset. The int node on the side of dec must
* have fallen further, because latch kickback could flip the first stage
* against the latch. A missing, late or wrong change prints no figure.
meas tran supply find v(vdd) at=10n
let half = supply/2
let ok = 1
let worst = 0
let clock_edge = 0
let dec_edge = 0
meas tran clock_edge when v(clkc)=$&half rise=1
meas tran dec_edge when v(dec)=$&half cross=1
if (dec_edge < clock_edge) | (dec_edge > clock_edge + 190n)
  let ok = 0
end
let k = 2
while k <= 6
  let clock_edge = 0
  let dec_edge = 0
  meas tran clock_edge when v(clkc)=$&half rise=$&k
  meas tran dec_edge when v(dec)=$&half cross=$&k
  let delay = dec_edge - clock_edge
  if (delay <= 0) | (delay > 190n)
    let ok = 0
  end
  if delay > worst
    let worst = delay
  end
  let k = k + 1
end

let k = 0
while k <= 5
  let expect = supply*(k - 2*floor(k/2))
  let late = 384.6n*k + 192.3n + 185n
  meas tran level find v(dec) at=$&late
  if abs(level - expect) > half/2
    let ok = 0
  end
  let eval_start = 384.6n*k + 192.3n
  meas tran lowp min v(xdut.intp) from=$&eval_start to=$&late
  meas tran lown min v(xdut.intn) from=$&eval_start to=$&late
  if (lowp - lown)*(2*expect - supply) < 0.02*supply
    let ok = 0
  end
  if k < 5
    let late = late + 190n
    meas tran level find v(dec) at=$&late
    if abs(level - expect) > half/2
      let ok = 0
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Partial discharge in the second period (+1 mV)
* ------------------------------------------------------------------------------
meas tran intp_low min v(xdut.intp) from=577n to=769n
meas tran intn_low min v(xdut.intn) from=577n to=769n

* waveforms for scripts/plot_discharge.py
wrdata discharge.txt v(clkc) v(xdut.intp) v(xdut.intn)

if ok = 1
  let decision_ns = worst*1e9
  echo "decision_ns = $&decision_ns"
  echo "intp_min_v = $&intp_low"
  echo "intn_min_v = $&intn_low"
end
.endc

.end
