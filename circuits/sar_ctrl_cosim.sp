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
+  valid_d cal_done_m
+  smp_d cal_m topreset_m cmp_en_d
+  dp9_m dp8_m dp7_m dp6_m dp5_m dp4_m dp3_m dp2_m dp1_m dp0_m
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  trim5_m trim4_d trim3_d trim2_d trim1_d trim0_d] sar_ctrl_model

* The model card comes from the build with the library, so a controller that
* was never built stops the run at parse time ('make cosim').
.include "$ROOT/build/cosim/sar_ctrl_cosim.model"

* ------------------------------------------------------------------------------
* Reset values while rst_n is low
* ------------------------------------------------------------------------------
* d_cosim holds every output at 0 through the operating point and until the
* model first runs, and the model then starts from all-zero registers until
* the first clock edge. Its outputs are therefore forced to the reset values
* while rst_n is low, as the gate netlist's asynchronous reset does. The top
* reset then holds both plates at vss from time zero, so the operating point
* has a DC path at every node. Only the bits whose reset value differs from
* these starting values are forced.
* cmp_en is left at 0 until the first clock edge on purpose. Forced high, it
* put the comparator in evaluation at the operating point, where its latch
* sits at the metastable point, and the first time step failed.

areset_inv rst_n_d reset_d reset_inverter
.model reset_inverter d_inverter (rise_delay=100p fall_delay=100p)
.model reset_high d_or (rise_delay=100p fall_delay=100p)
.model reset_low d_and (rise_delay=100p fall_delay=100p)

aforce_cal      [cal_m      reset_d] cal_d      reset_high
aforce_topreset [topreset_m reset_d] topreset_d reset_high
aforce_trim5    [trim5_m    reset_d] trim5_d    reset_high
aforce_cal_done [cal_done_m rst_n_d] cal_done_d reset_low
aforce_dp9      [dp9_m      rst_n_d] dp9_d      reset_low
aforce_dp8      [dp8_m      rst_n_d] dp8_d      reset_low
aforce_dp7      [dp7_m      rst_n_d] dp7_d      reset_low
aforce_dp6      [dp6_m      rst_n_d] dp6_d      reset_low
aforce_dp5      [dp5_m      rst_n_d] dp5_d      reset_low
aforce_dp4      [dp4_m      rst_n_d] dp4_d      reset_low
aforce_dp3      [dp3_m      rst_n_d] dp3_d      reset_low
aforce_dp2      [dp2_m      rst_n_d] dp2_d      reset_low
aforce_dp1      [dp1_m      rst_n_d] dp1_d      reset_low
aforce_dp0      [dp0_m      rst_n_d] dp0_d      reset_low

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
