input-referred noise of the comparator, an estimate from .noise
* ==============================================================================
* comparator_noise.sp    comparator input noise estimate
* ==============================================================================
* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in transient, so the noise of the clocked first stage is taken
* from .noise at a frozen operating point. The cross-coupled cascodes
* regenerate within about 1 ns, so the decision is formed while the int
* common mode falls from the supply to about 3/4 of it. Noise after that point
* carries little weight. Tint therefore runs from the clkc edge to the 3/4
* crossing, and the int nodes are frozen halfway there, at 7/8 of the supply.
* Freezing later puts the input pair in triode at 1.08 V and 125 C and
* overstates the noise about three times. The density referred to the input
* is integrated from 1 kHz to 1/(2 Tint). The input network is noiseless.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vss   vss   0 0

* ------------------------------------------------------------------------------
* Noise copy, frozen in evaluation
* ------------------------------------------------------------------------------
* clkc is held high. A noiseless loop holds the int nodes at 7/8 of the
* supply through a 1 ohm, 1 F low-pass. The 1 ohm also grounds the nodes at
* the analysed frequencies, so the figure is the output current noise over the
* transconductance, which is what the integrating node sees. Large inductors
* stopped the transient at its first step.
* The input sources see 10 ohm, not the 1k of the transient copy. With 1k and
* the 2 pF plates the 80 MHz pole sat inside the band and inflated the noise
* referred to the source.
* The comparator resets itself once it has decided, through a latch node en
* that is bistable while clkc is high. A 1 kOhm hold puts the frozen copy on
* the evaluating side, where the operating point alone had settled on the
* reset side.
* ngspice draws mismatch device by device in netlist order. The noise copy
* comes first and the clock buffer second, as in the converter, so the noise
* belongs to the converter's comparator at the same seed. The transient copy
* has a draw of its own, which moves Tint by a few ps.
Vnclk nclkc 0 {vdd}
Vnclb nclkcb 0 0
Vnp   np_s  0 0.5 ac 1
Vnn   nn_s  0 0.5
Rnp   np_s  np  10 noisy=0
Rnn   nn_s  nn  10 noisy=0
Cnp   np    0   2p
Cnn   nn    0   2p
Vhold hold  0 {0.875*vdd}
Rlowp xnoise.intp lowp 1 noisy=0
Clowp lowp  0   1
Glowp 0 xnoise.intp hold lowp 1m
Rlown xnoise.intn lown 1 noisy=0
Clown lown  0   1
Glown 0 xnoise.intn hold lown 1m
Rnen  xnoise.en vdd 1k noisy=0
Xnoise np nn nclkc nclkcb trim5 trim4 trim3 trim2 trim1 trim0 ndec vdd vss comparator
Cndec ndec  0   10f

* ------------------------------------------------------------------------------
* Transient copy for Tint, clocked through the clock buffer
* ------------------------------------------------------------------------------
Vclk  clk_s 0 pulse({vdd} 0 192.3n 1n 1n 191.3n 384.6n)
Rclk  clk_s clk   100
Ven   en_s  0 {vdd}
Ren   en_s  cmp_en 1k
Vinp  inp_s 0 0.5005
Vinn  inn_s 0 0.4995
Rinp  inp_s inp 1k noisy=0
Rinn  inn_s inn 1k noisy=0
Ctopp inp   0   2p
Ctopn inn   0   2p
Vt1   t_hi  0 {vdd}
Rt5   t_hi  trim5 10k
Rt4   0     trim4 10k
Rt3   0     trim3 10k
Rt2   0     trim2 10k
Rt1   0     trim1 10k
Rt0   0     trim0 10k
Xbuf  clk cmp_en clkc clkc_b clkl vdd vss clock_buffer
Xdut  inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd vss comparator
Cdec  dec   0   10f
Cclkl clkl  0   150f

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.en)={vdd} v(xdut.en_b)=0 v(xnoise.q)={vdd} v(xnoise.qb)=0
* KLU gives wrong .noise results in this ngspice.
.options sparse

.control
set num_threads=1
save clkc xdut.intp xdut.intn vdd xnoise.intp xnoise.intn
tran 20p 400n 0 0.2n

* ------------------------------------------------------------------------------
* Tint, clkc rise to the int node common mode at 3/4 of the supply
* ------------------------------------------------------------------------------
meas tran supply find v(vdd) at=10n
let half = supply/2
let window_end = 0.75*supply
let int_mean = (v(xdut.intp) + v(xdut.intn))/2
meas tran clock_edge when v(clkc)=$&half rise=1
meas tran mean_edge when int_mean=$&window_end fall=1
let tint = mean_edge - clock_edge
let fstop = 1/(2*tint)
let tint_ns = tint*1e9

* ------------------------------------------------------------------------------
* Noise referred to the input
* ------------------------------------------------------------------------------
* The transient's save list would leave the noise analysis nothing to
* store, so it is cleared first.
delete all
noise v(xnoise.intp,xnoise.intn) vnp dec 20 1k $&fstop
let tint_ns = tran1.tint_ns
let input_noise_mv = noise2.inoise_total*1e3
if (tint_ns > 0.05) & (tint_ns < 100) & (input_noise_mv > 1m) & (input_noise_mv < 100)
  echo "tint_ns = $&tint_ns"
  echo "input_noise_mv = $&input_noise_mv"
end
.endc

.end
