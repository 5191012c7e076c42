hold droop and switch stress of the sampling front end
* ==============================================================================
* hold_droop.sp          hold droop and sampling switch stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

.param rsrc=100 rlogic=500 tedge=1n

Vdd   vdd_s  0  {vdd}
Rdd   vdd_s  vdd  1
Vref  vref_s 0  {vref}
Rref  vref_s vref 10
Vss   vss    0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The first sample leaves topp at 0 V. The input reverses while the switch is
* open, so the second sample opens at full stress (topp 0 V, vinp 1.0 V), and
* the input reverses again for the measured hold. Every edge of smp falls on
* a rising clock edge, as in a conversion.

.param period=385n
.param t1=10n tsmp={2*period} thold={10*period} tstep=20n
.param t2={t1 + tsmp + thold}
.param t3={t2 + tsmp}
.param tend={t3 + thold + period}

Vinp  vinp_s 0 pwl(0 0  {t1+tsmp+tstep} 0  {t1+tsmp+tstep+tedge} {vref}
+                  {t3+tstep} {vref}  {t3+tstep+tedge} 0)
Vinn  vinn_s 0 pwl(0 {vref}  {t1+tsmp+tstep} {vref}  {t1+tsmp+tstep+tedge} 0
+                  {t3+tstep} 0  {t3+tstep+tedge} {vref})
Rinp  vinp_s vinp {rsrc}
Rinn  vinn_s vinn {rsrc}

* ------------------------------------------------------------------------------
* Controller lines
* ------------------------------------------------------------------------------

Vsmp  smp_s 0 pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t1+tsmp} {vdd}  {t1+tsmp+tedge} 0
+                 {t2} 0  {t2+tedge} {vdd}  {t3} {vdd}  {t3+tedge} 0)
Rsmp  smp_s smp {rlogic}
Rcal  vss cal {rlogic}
Rrst  vss topreset {rlogic}

* sampling code: dn = 512, dp = 511
Rhi   vdd dhi {rlogic}
Rlo   vss dlo {rlogic}

* Clock high in the first half of each period, while the comparator resets.
* cmp_en rises with the second switch opening, so the comparator decides in
* every period of the measured hold and rests in reset before it.
Vclk  clk_s 0 pulse(0 {vdd} {t1} {tedge} {tedge} {period/2-tedge} {period})
Rclk  clk_s clk 50
Ven   en_s 0 pwl(0 0  {t3} 0  {t3+tedge} {vdd})
Ren   en_s cmp_en 1k

* trim code 32
Vtrim trim_hi 0 {vdd}
Rt5   trim_hi trim5 10k
Rt4   vss trim4 10k
Rt3   vss trim3 10k
Rt2   vss trim2 10k
Rt1   vss trim1 10k
Rt0   vss trim0 10k

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
* Each sign-off configuration lists one drawn block, so the deck brings the
* files of the others. Where a block is a listed cell, the sign-off netlist's
* copy wins.
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp
.include ../circuits/offset_trim.sp
.include ../circuits/clock_buffer.sp

* The 0 V sources sense the current from the switch into each plate and from
* each plate into the comparator.
Xsw   vinp vinn swp swn smp cal topreset vdd vss sample_switch
Vqp   swp topp 0
Vqn   swn topn 0
Xdac  topp topn dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi
+     dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo vref vdd vss cdac
Vcp   topp cmpp 0
Vcn   topn cmpn 0
Xcomp cmpp cmpn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd vss comparator
Xclock clk cmp_en clkc clkc_b clkl vdd vss clock_buffer

* wire loads as in the converter
Xwtp  topp   vss cparasitic c=5f
Xwtn  topn   vss cparasitic c=5f
Xwck  clkc   vss cparasitic c=5f
Xwckb clkc_b vss cparasitic c=5f
Xwdec dec    vss cparasitic c=5f
Xwclk clkl   vss cparasitic c=150f

* ------------------------------------------------------------------------------
* Charge integrators
* ------------------------------------------------------------------------------
* The current that enters each plate from the switch and the comparator is
* integrated onto 1 pF (1 V per pC) by the simulator's own method, so the
* comparator's kickback cancels over whole periods.

Fswp  0 chargep Vqp 1
Fcmpp chargep 0 Vcp 1
Fswn  0 chargen Vqn 1
Fcmpn chargen 0 Vcn 1
Fcp   0 gatep Vcp 1
Fcn   0 gaten Vcn 1
Cchp  chargep 0 1p
Cchn  chargen 0 1p
Cgp   gatep 0 1p
Cgn   gaten 0 1p
Rchp  chargep 0 1e15
Rchn  chargen 0 1e15
Rgp   gatep 0 1e15
Rgn   gaten 0 1e15

* The output latch starts set, the reset latch precharged and the
* integrators at zero.
.ic v(xcomp.q)={vdd} v(xcomp.qb)=0 v(xcomp.en)={vdd} v(xcomp.en_b)=0 v(chargep)=0 v(chargen)=0 v(gatep)=0 v(gaten)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(vinp) v(vinn) v(topp) v(topn) v(smp) v(cal) v(topreset) v(vdd) v(vss)
+ v(chargep) v(chargen) v(gatep) v(gaten) v(clk) v(dec)
+ v(xsw.smpb) v(xsw.park) v(xsw.park1) v(xsw.midp) v(xsw.midn) v(xsw.cal1) v(xsw.rst1)
+ v(xsw.xp.g) v(xsw.xp.gs) v(xsw.xp.wp) v(xsw.xp.s1) v(xsw.xp.s2)
+ v(xsw.xp.cbt) v(xsw.xp.cbb) v(xsw.xp.pg) v(xsw.xp.pg2) v(xsw.xp.gx) v(xsw.xp.gsx)
+ v(xsw.xn.g) v(xsw.xn.gs) v(xsw.xn.wp) v(xsw.xn.s1) v(xsw.xn.s2)
+ v(xsw.xn.cbt) v(xsw.xn.cbb) v(xsw.xn.pg) v(xsw.xn.pg2) v(xsw.xn.gx) v(xsw.xn.gsx)

* The charge tolerance follows cal_offset, where ngspice's default let a
* latch at its trip point flip within one long step. With the default this
* deck stopped with 'timestep too small' at ss_cold as the comparator decided.
.options chgtol=1e-15

.tran 0.1n {tend} 0 2n

.control
run

* ------------------------------------------------------------------------------
* Sampled values and droop
* ------------------------------------------------------------------------------

* Times follow t1, t2 and t3 above. The measured hold runs over ten whole
* periods from the end of the reset half before the first decision, so both
* ends see the comparator in the same phase and its kickback cancels.
let lsb = 1.953e-3
let period = 385n
let diff = v(topp) - v(topn)
let hold_from = 5400n + period/2 - 5n
let hold_to = hold_from + 10*period
meas tran first_start find diff at=795n
meas tran first_end   find diff at=4625n
meas tran hold_start  find diff at=$&hold_from
meas tran hold_end    find diff at=$&hold_to
let track_diff = v(topp) - v(vinp)
let track_diff_n = v(topn) - v(vinn)
meas tran track_err   find track_diff at=5395n
meas tran track_err_n find track_diff_n at=5395n

* The plate voltage of the cap_cmim units carries a time-step error of about
* 0.1 LSB, which can hide part of the leakage. The droop is therefore also
* taken from the charge that enters each plate, over the plate capacitance
* that the second sample charges, and the larger is printed.
meas tran qp_before find v(chargep) at=4625n
meas tran qp_after  find v(chargep) at=5395n
meas tran qn_before find v(chargen) at=4625n
meas tran qn_after  find v(chargen) at=5395n
meas tran vp_before find v(topp) at=4625n
meas tran vp_after  find v(topp) at=5395n
meas tran vn_before find v(topn) at=4625n
meas tran vn_after  find v(topn) at=5395n
meas tran qp_start find v(chargep) at=$&hold_from
meas tran qp_end   find v(chargep) at=$&hold_to
meas tran qn_start find v(chargen) at=$&hold_from
meas tran qn_end   find v(chargen) at=$&hold_to
meas tran gp_start find v(gatep) at=$&hold_from
meas tran gp_end   find v(gatep) at=$&hold_to
meas tran gn_start find v(gaten) at=$&hold_from
meas tran gn_end   find v(gaten) at=$&hold_to
let plate_p = 1p*(qp_after - qp_before) / (vp_after - vp_before)
let plate_n = 1p*(qn_after - qn_before) / (vn_after - vn_before)
let qp_hold = 1p*(qp_end - qp_start)
let qn_hold = 1p*(qn_end - qn_start)
let qp_gate = 1p*(gp_end - gp_start)
let qn_gate = 1p*(gn_end - gn_start)
let droop_voltage = abs(hold_end - hold_start) / lsb
let droop_charge = abs(qp_hold / plate_p - qn_hold / plate_n) / lsb
let droop_comparator = abs(qp_gate / plate_p - qn_gate / plate_n) / lsb
let droop_switch = abs((qp_hold + qp_gate) / plate_p - (qn_hold + qn_gate) / plate_n) / lsb
let gate_p_na = qp_gate / (10*period) * 1e9
let gate_n_na = qn_gate / (10*period) * 1e9
let droop = droop_voltage
if droop_charge > droop_voltage
  let droop = droop_charge
end
let droop_reverse = abs(first_end - first_start) / lsb

* The falling plate (topn) settles slower than the rising one, so the
* tracking figure takes the worse of the two.
let track = abs(track_err) / lsb
if abs(track_err_n) > abs(track_err)
  let track = abs(track_err_n) / lsb
end

* The comparator must decide in every period of the measured hold, with
* topp above topn.
meas tran supply find v(vdd) at=10n
let decisions = 0
let k = 1
while k <= 10
  let late = hold_from + (k - 1)*period + period/2 - 10n
  meas tran level find v(dec) at=$&late
  if level > 0.75*supply
    let decisions = decisions + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Terminal pair stress
* ------------------------------------------------------------------------------

* Drain, gate, source and bulk of every sample_switch device, in order. The
* lists follow circuits/sample_switch.sp and must change with it.
set sd = ( vinp xsw.midp xsw.midp xsw.xp.s1 xsw.xp.s2 vinp xsw.xp.wp xsw.xp.cbt xsw.xp.cbb vinp xsw.xp.g xsw.xp.pg xsw.xp.pg xsw.xp.pg xsw.xp.gs xsw.xp.pg2 xsw.xp.pg2 xsw.xp.pg2 xsw.xp.pg2 xsw.xp.g xsw.xp.gx xsw.xp.gs xsw.xp.gsx )
set sg = ( xsw.xp.g xsw.park xsw.xp.gs xsw.xp.gs xsw.xp.gs xsw.xp.g xsw.smpb xsw.xp.g xsw.smpb xsw.xp.g xsw.xp.pg xsw.xp.g smp xsw.xp.g xsw.xp.pg2 xsw.xp.gs xsw.xp.g xsw.xp.gs cal vdd xsw.smpb vdd xsw.park )
set ss = ( xsw.midp vss xsw.xp.s1 xsw.xp.s2 topp xsw.xp.wp vss vdd vss xsw.xp.cbb xsw.xp.cbt xsw.xp.cbt xsw.xp.cbb xsw.xp.cbb xsw.xp.cbt xsw.xp.cbt xsw.xp.cbb xsw.xp.cbb vss xsw.xp.gx vss xsw.xp.gsx vss )
set sb = ( xsw.xp.wp vss xsw.xp.wp xsw.xp.wp xsw.xp.wp xsw.xp.wp vss xsw.xp.cbt vss xsw.xp.cbb xsw.xp.cbt xsw.xp.cbt vss xsw.xp.cbb xsw.xp.cbt xsw.xp.cbt xsw.xp.cbb xsw.xp.cbb vss xsw.xp.wp vss xsw.xp.wp vss )
set nd = ( vinn xsw.midn xsw.midn xsw.xn.s1 xsw.xn.s2 vinn xsw.xn.wp xsw.xn.cbt xsw.xn.cbb vinn xsw.xn.g xsw.xn.pg xsw.xn.pg xsw.xn.pg xsw.xn.gs xsw.xn.pg2 xsw.xn.pg2 xsw.xn.pg2 xsw.xn.pg2 xsw.xn.g xsw.xn.gx xsw.xn.gs xsw.xn.gsx )
set ng = ( xsw.xn.g xsw.park xsw.xn.gs xsw.xn.gs xsw.xn.gs xsw.xn.g xsw.smpb xsw.xn.g xsw.smpb xsw.xn.g xsw.xn.pg xsw.xn.g smp xsw.xn.g xsw.xn.pg2 xsw.xn.gs xsw.xn.g xsw.xn.gs cal vdd xsw.smpb vdd xsw.park )
set ns = ( xsw.midn vss xsw.xn.s1 xsw.xn.s2 topn xsw.xn.wp vss vdd vss xsw.xn.cbb xsw.xn.cbt xsw.xn.cbt xsw.xn.cbb xsw.xn.cbb xsw.xn.cbt xsw.xn.cbt xsw.xn.cbb xsw.xn.cbb vss xsw.xn.gx vss xsw.xn.gsx vss )
set nb = ( xsw.xn.wp vss xsw.xn.wp xsw.xn.wp xsw.xn.wp xsw.xn.wp vss xsw.xn.cbt vss xsw.xn.cbb xsw.xn.cbt xsw.xn.cbt vss xsw.xn.cbb xsw.xn.cbt xsw.xn.cbt xsw.xn.cbb xsw.xn.cbb vss xsw.xn.wp vss xsw.xn.wp vss )
set cd = ( xsw.smpb xsw.smpb xsw.park xsw.park xsw.park1 xsw.park xsw.midp xsw.cal1 xsw.midn xsw.rst1 )
set cg = ( smp smp smp cal smp cal cal cal topreset topreset )
set cs = ( vss vdd vss vss vdd xsw.park1 xsw.cal1 xsw.midn xsw.rst1 vss )
set cb = ( vss vdd vss vss vdd vdd vss vss vss vss )

* One list of every device: the P switch, the N switch, then the shared ones.
set dd = ( $sd $nd $cd )
set dg = ( $sg $ng $cg )
set ds = ( $ss $ns $cs )
set db = ( $sb $nb $cb )

let worst = 0
let devices = 0

let i = 1
repeat $#dd
  set t = ( $dd[$&i] $dg[$&i] $ds[$&i] $db[$&i] )
  let j = 1
  repeat 3
    let k = j + 1
    repeat 4
      if k <= 4
        let s = vecmax(abs(v($t[$&j]) - v($t[$&k])))
        if s > worst
          let worst = s
          set worst_pair = ( $t[$&j] $t[$&k] )
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
  let devices = devices + 1
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Voltage limit of the thin-oxide devices, SG13G2 Process Specification,
* section 2.1 NMOS and section 2.2 PMOS (VGS at most 1.65 V at 125 C).
let vlimit = 1.65

echo "devices_checked = $&devices"
echo "stress_v = $&worst"
echo "worst pair: $worst_pair"
echo "sampled_low_v = $&first_start"
echo "sampled_high_v = $&hold_start"

* A droop is printed only if both samples reached full scale, no device was
* overstressed and the comparator decided in every period.
if (worst <= vlimit) & (hold_start > 0.9) & (first_start < -0.9) & (decisions = 10)
  let plate_p_pf = plate_p*1e12
  echo "plate_p_pf = $&plate_p_pf"
  echo "droop_voltage_lsb = $&droop_voltage"
  echo "droop_charge_lsb = $&droop_charge"
  echo "droop_switch_lsb = $&droop_switch"
  echo "droop_comparator_lsb = $&droop_comparator"
  echo "gate_current_p_na = $&gate_p_na"
  echo "gate_current_n_na = $&gate_n_na"
  echo "droop_lsb = $&droop"
  echo "droop_reverse_lsb = $&droop_reverse"
  echo "track_error_lsb = $&track"
end
.endc

.end
