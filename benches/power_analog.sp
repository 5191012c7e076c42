power_analog: analog blocks through calibration and two conversions
* ==============================================================================
* power_analog.sp        supply and reference current of the analog blocks
* ==============================================================================
* Run by the power bench, which puts the kit header and the cells ahead of it.
* Conversions 1 and 2 take periods 23 to 49.

.include ../circuits/sar_adc.sp

.param period=385n
.param vcm=0.5

.include converter_sources.sp

vinp vinp_src 0 {vcm + 0.3173/2}
vinn vinn_src 0 pwl(0 {vcm - 0.3173/2} {35*period} {vcm - 0.3173/2} {35*period+10n} {vcm + 0.6521/2})
rinp vinp_src vinp 500
rinn vinn_src vinn 500

xadc vinp vinn vref clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ vdd 0 sar_adc

* The output latch starts set and the reset latch precharged, because an
* operating point can leave either midway.
.ic v(xadc.xcomp.q)={vdd} v(xadc.xcomp.qb)=0 v(xadc.xcomp.en)={vdd} v(xadc.xcomp.en_b)=0

bvalid valid_level 0 v = v(valid)/{vdd}
bdone done_level 0 v = v(cal_done)/{vdd}

.tran 1n {49*period} 0 2n

* The power bench takes the figures only if calibration ended and the
* second conversion delivered its data inside the window.
.meas tran cal_done_s when v(done_level)=0.5 rise=1 td={3*period}
.meas tran second_valid_s when v(valid_level)=0.5 rise=2 td={3*period}

.meas tran supply_current avg i(vsupply) from={23*period} to={49*period}
.meas tran reference_current avg i(vreference) from={23*period} to={49*period}
.meas tran analog_uw param='-supply_current*vdd*1e6'
.meas tran reference_uw param='-reference_current*vref*1e6'

.save i(vsupply) i(vreference)

.end
