* ==============================================================================
* sar_adc.sp             andcal-sar converter top level
* ==============================================================================
* The leaf cells come from the sign-off netlist, which holds each listed cell
* once. The controller is its d_cosim view and needs `make cosim` first.

.include sar_ctrl_cosim.sp

.subckt sar_adc vinp vinn vref clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ vdd vss

* ------------------------------------------------------------------------------
* Comparator and its clock
* ------------------------------------------------------------------------------
* ngspice draws mismatch device by device in netlist order. The comparator and
* its clock buffer come first, as in every comparator bench, so a converter
* run and a comparator bench at the same seed share the comparator's draw.

xcomp topp topn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd vss
+ comparator

xclock clk cmp_en clkc clkc_b clkl vdd vss clock_buffer

* ------------------------------------------------------------------------------
* Sampling switches and capacitor arrays
* ------------------------------------------------------------------------------

xswitch vinp vinn topp topn smp cal topreset vdd vss sample_switch

xdac topp topn dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd vss cdac

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

xctrl clkl rst_n dec smp cal topreset cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ vdd vss sar_ctrl_cosim

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Estimates for routes of about 50 um between the blocks (0.1 fF/um).

xwire_topp  topp   vss cparasitic c=5f
xwire_topn  topn   vss cparasitic c=5f
xwire_clkc  clkc   vss cparasitic c=5f
xwire_clkcb clkc_b vss cparasitic c=5f
xwire_dec   dec    vss cparasitic c=5f

* The d_cosim view has no input load, so the clock pins of the controller's
* flip-flops (about 40 of them) are put on clkl here.
xload_clkl  clkl   vss cparasitic c=150f

.ends sar_adc
