* ==============================================================================
* sar_ctrl_cosim.sp      SAR controller as a Verilator co-simulation
* ==============================================================================

.subckt sar_ctrl_cosim clk rst_n dec smp cal topreset cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid cal_done vdd vss

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

ainputs [clk rst_n dec] [clk_d rst_n_d dec_d] to_logic
.model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* Verilator declares the 12-bit results vector ahead of the 30-bit controls
* vector, and the shim hands out the bits in that order, MSB first. 'make cosim'
* checks the order in the generated headers.
acontroller [clk_d rst_n_d dec_d]
+ [data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d
+  smp_d cal_d topreset_d cmp_en_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sar_ctrl_model

* The model card comes from the build with the library, so a controller that
* was never built stops the run at parse time ('make cosim').
.include "$ROOT/build/cosim/sar_ctrl_cosim.model"

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aoutputs
+ [smp_d cal_d topreset_d cmp_en_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d]
+ [smp cal topreset cmp_en
+  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  trim5 trim4 trim3 trim2 trim1 trim0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+  valid cal_done] to_analog
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.ends sar_ctrl_cosim
