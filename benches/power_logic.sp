power_logic: sar_ctrl gate netlist through calibration and one conversion
* ==============================================================================
* power_logic.sp         supply power of the controller gate netlist
* ==============================================================================
* The power bench command (sarmeas.power) includes the corner's header, the
* kit's stdcell netlist and build/gates/sar_ctrl_gates.sp ahead of this body.

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------

.param period  = 385n
.param release = 870n

vvdd vdd 0 {vdd}
vvss vss 0 0

vclk  clk_src 0 pulse(0 {vdd} {period/2 - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk  clk_src clk 500
vrst  rst_src 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst  rst_src rst_n 1k

* seeded decision pattern: 48 bits of random.randint(0, 1) after Python's
* random.seed(11), each bit set 40 ns after a falling clock edge as the
* comparator latch would
vdec  dec_src 0 pwl(
+ 0 0  425n 0  426n {vdd}  1580n {vdd}  1581n 0  2350n 0
+ 2351n {vdd}  2735n {vdd}  2736n 0  3505n 0  3506n {vdd}  4275n {vdd}
+ 4276n 0  5430n 0  5431n {vdd}  6200n {vdd}  6201n 0  9280n 0
+ 9281n {vdd}  10435n {vdd}  10436n 0  11205n 0  11206n {vdd}  11975n {vdd}
+ 11976n 0  12745n 0  12746n {vdd}  13900n {vdd}  13901n 0  14285n 0
+ 14286n {vdd}  15055n {vdd}  15056n 0  15440n 0  15441n {vdd}  15825n {vdd}
+ 15826n 0  16980n 0  16981n {vdd}  17365n {vdd}  17366n 0  17750n 0
+ 17751n {vdd}  18520n {vdd}  18521n 0 )
rdec  dec_src dec 1k

* ------------------------------------------------------------------------------
* Controller and output loads
* ------------------------------------------------------------------------------

xcontroller clk rst_n dec smp cal topreset cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid cal_done vdd vss sar_ctrl_gates

xl_smp      smp      vss cparasitic c=5f
xl_cal      cal      vss cparasitic c=5f
xl_topreset topreset vss cparasitic c=5f
xl_cmp_en   cmp_en   vss cparasitic c=5f
xl_valid    valid    vss cparasitic c=5f
xl_cal_done cal_done vss cparasitic c=5f
xl_dp9 dp9 vss cparasitic c=5f
xl_dp8 dp8 vss cparasitic c=5f
xl_dp7 dp7 vss cparasitic c=5f
xl_dp6 dp6 vss cparasitic c=5f
xl_dp5 dp5 vss cparasitic c=5f
xl_dp4 dp4 vss cparasitic c=5f
xl_dp3 dp3 vss cparasitic c=5f
xl_dp2 dp2 vss cparasitic c=5f
xl_dp1 dp1 vss cparasitic c=5f
xl_dp0 dp0 vss cparasitic c=5f
xl_dn9 dn9 vss cparasitic c=5f
xl_dn8 dn8 vss cparasitic c=5f
xl_dn7 dn7 vss cparasitic c=5f
xl_dn6 dn6 vss cparasitic c=5f
xl_dn5 dn5 vss cparasitic c=5f
xl_dn4 dn4 vss cparasitic c=5f
xl_dn3 dn3 vss cparasitic c=5f
xl_dn2 dn2 vss cparasitic c=5f
xl_dn1 dn1 vss cparasitic c=5f
xl_dn0 dn0 vss cparasitic c=5f
xl_trim5 trim5 vss cparasitic c=5f
xl_trim4 trim4 vss cparasitic c=5f
xl_trim3 trim3 vss cparasitic c=5f
xl_trim2 trim2 vss cparasitic c=5f
xl_trim1 trim1 vss cparasitic c=5f
xl_trim0 trim0 vss cparasitic c=5f
xl_data9 data9 vss cparasitic c=5f
xl_data8 data8 vss cparasitic c=5f
xl_data7 data7 vss cparasitic c=5f
xl_data6 data6 vss cparasitic c=5f
xl_data5 data5 vss cparasitic c=5f
xl_data4 data4 vss cparasitic c=5f
xl_data3 data3 vss cparasitic c=5f
xl_data2 data2 vss cparasitic c=5f
xl_data1 data1 vss cparasitic c=5f
xl_data0 data0 vss cparasitic c=5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Rising clock edges come at 192.5 ns + k x 385 ns, and calibration ends at the
* 21st edge after reset. The window holds the 13 periods of the first
* conversion, from 100 ns before edge 21 to 100 ns before edge 34. One
* conversion covers every step of the sequence, and a second one made this
* the longest run of the sign-off. Steps above 2 ns stop the run at a clock
* edge with 'timestep too small'.

.save v(vdd) v(cal_done) v(valid) v(clk_src) i(vvdd) i(vclk)

.control
let t_from = 8562.5n
let t_to   = 13567.5n
tran 0.1n 13600n 0 2n

let half = v(vdd)[0] / 2
meas tran cal_done_at  when v(cal_done)=$&half rise=1
meas tran first_valid  when v(valid)=$&half rise=1
meas tran supply       avg i(vvdd) from=$&t_from to=$&t_to
meas tran supply_v     avg v(vdd) from=$&t_from to=$&t_to
let clock_power = -v(clk_src) * i(vclk)
meas tran clock_energy integ clock_power from=$&t_from to=$&t_to

* The figures are printed only when calibration ended at the first edge of the
* window and the conversion delivered its data inside it.
let t_edge = t_from + 385e-9
if cal_done_at gt t_from and cal_done_at lt t_edge and first_valid gt t_edge and first_valid lt t_to
  let logic_uw    = -supply * supply_v * 1e6
  let clk_load_ff = clock_energy / 13 / (supply_v * supply_v) * 1e15
  echo logic_uw = $&logic_uw
  echo clk_load_ff = $&clk_load_ff
else
  echo the controller did not calibrate and convert once in the window
end
.endc

.end
