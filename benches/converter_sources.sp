* ==============================================================================
* converter_sources.sp   supply, reference, clock and reset of the converter
* ==============================================================================
* The reference is an off-chip 1.0 V source with 20 Ohm and 1 nF decoupling.
* Reset is released a quarter period after the second rising clock edge.

vsupply   vdd_src  0 {vdd}
rsupply   vdd_src  vdd 1
csupply   vdd      0 1n

vreference vref_src 0 {vref}
rreference vref_src vref 20
creference vref     0 1n

vclock    clk_src  0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock    clk_src  clk 50
vreset    rst_src  0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd})
rreset    rst_src  rst_n 1k
