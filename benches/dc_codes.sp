dc_codes: calibration and eight DC conversions of the whole converter
* ==============================================================================
* dc_codes.sp            eight DC codes of the whole converter
* ==============================================================================

* Each sign-off configuration lists one drawn block, so the deck brings the
* files of every block. Where a block is a listed cell, the sign-off
* netlist's copy wins.
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp
.include ../circuits/offset_trim.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/sar_adc.sp

.param vdd=1.2 vref=1.0
.param period=385n
.param vcm=0.5
.param vd1=-0.9 vd2=-0.642857 vd3=-0.385714 vd4=-0.128571
.param vd5=0.128571 vd6=0.385714 vd7=0.642857 vd8=0.9
.param cal_hold=0 cal_level=0

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------

.include converter_sources.sp

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------
* Each value is applied one period before its conversion samples. The first
* conversion samples 23 periods after time zero, the next every 13 periods.
* With cal_hold = 1 both inputs sit at cal_level until just before the first
* sample, to show that calibration does not depend on them.

vdiff diff 0 pwl(
+ 0 {vd1}
+ {35*period} {vd1} {35*period+10n} {vd2}
+ {48*period} {vd2} {48*period+10n} {vd3}
+ {61*period} {vd3} {61*period+10n} {vd4}
+ {74*period} {vd4} {74*period+10n} {vd5}
+ {87*period} {vd5} {87*period+10n} {vd6}
+ {100*period} {vd6} {100*period+10n} {vd7}
+ {113*period} {vd7} {113*period+10n} {vd8})
vhold hold 0 pwl(0 {cal_hold} {22.5*period} {cal_hold} {22.5*period+10n} 0)
binp inp_src 0 v = v(hold)*{cal_level} + (1 - v(hold))*({vcm} + v(diff)/2)
binn inn_src 0 v = v(hold)*{cal_level} + (1 - v(hold))*({vcm} - v(diff)/2)
rinp inp_src vinp 500
rinn inn_src vinn 500

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xadc vinp vinn vref clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ vdd 0 sar_adc

* ------------------------------------------------------------------------------
* Output readout
* ------------------------------------------------------------------------------

bcode code 0 v = (v(data9)>v(vdd)/2)*512 + (v(data8)>v(vdd)/2)*256
+ + (v(data7)>v(vdd)/2)*128 + (v(data6)>v(vdd)/2)*64 + (v(data5)>v(vdd)/2)*32
+ + (v(data4)>v(vdd)/2)*16 + (v(data3)>v(vdd)/2)*8 + (v(data2)>v(vdd)/2)*4
+ + (v(data1)>v(vdd)/2)*2 + (v(data0)>v(vdd)/2)
btrim trim_code 0 v = (v(xadc.trim5)>v(vdd)/2)*32 + (v(xadc.trim4)>v(vdd)/2)*16
+ + (v(xadc.trim3)>v(vdd)/2)*8 + (v(xadc.trim2)>v(vdd)/2)*4
+ + (v(xadc.trim1)>v(vdd)/2)*2 + (v(xadc.trim0)>v(vdd)/2)
bvalid valid_level 0 v = v(valid)/{vdd}
bdone done_level 0 v = v(cal_done)/{vdd}
bdiff vin_diff 0 v = v(vinp) - v(vinn)

* The output latch starts set and the reset latch precharged, because an
* operating point can leave either midway.
.ic v(xadc.xcomp.q)={vdd} v(xadc.xcomp.qb)=0 v(xadc.xcomp.en)={vdd} v(xadc.xcomp.en_b)=0

* The edges and decisions set the time steps. A 2 ns maximum step gave the
* same codes and trim code at every corner as this 5 ns one, in about a
* fifth more time.
.tran 1n {127.5*period} 0 5n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Codes are read as valid falls, a whole period after the data register loads.
* Edges are counted from the third period on, because the controller's outputs
* start undefined, at half the supply, until its first evaluation.

.meas tran cal_done_s when v(done_level)=0.5 rise=1 td={3*period}
.meas tran trim_code find v(trim_code) when v(valid_level)=0.5 fall=1 td={3*period}
.meas tran code1 find v(code) when v(valid_level)=0.5 fall=1 td={3*period}
.meas tran code2 find v(code) when v(valid_level)=0.5 fall=2 td={3*period}
.meas tran code3 find v(code) when v(valid_level)=0.5 fall=3 td={3*period}
.meas tran code4 find v(code) when v(valid_level)=0.5 fall=4 td={3*period}
.meas tran code5 find v(code) when v(valid_level)=0.5 fall=5 td={3*period}
.meas tran code6 find v(code) when v(valid_level)=0.5 fall=6 td={3*period}
.meas tran code7 find v(code) when v(valid_level)=0.5 fall=7 td={3*period}
.meas tran code8 find v(code) when v(valid_level)=0.5 fall=8 td={3*period}
.meas tran vin1 find v(vin_diff) at={24*period}
.meas tran vin2 find v(vin_diff) at={37*period}
.meas tran vin3 find v(vin_diff) at={50*period}
.meas tran vin4 find v(vin_diff) at={63*period}
.meas tran vin5 find v(vin_diff) at={76*period}
.meas tran vin6 find v(vin_diff) at={89*period}
.meas tran vin7 find v(vin_diff) at={102*period}
.meas tran vin8 find v(vin_diff) at={115*period}

.save v(code) v(valid_level) v(done_level) v(vin_diff) v(xadc.topp) v(xadc.topn)

.end
