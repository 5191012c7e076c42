* ==============================================================================
* comparator.sp          cross-coupled double-tail comparator
* ==============================================================================
* Topology after the cross-coupled double-tail latch comparator of the survey
* of dynamic comparators, section II.B. First-stage device names follow its
* figure. The cell is drawn by scripts/draw_comparator.py and every bench
* simulates its extraction, so this netlist carries no wire loads.
*
* Both stages reset as soon as the output latch has decided, and the SR latch
* holds the decision until the next evaluation. The thin-oxide input pair
* tunnels about 8 nA into a gate at 1.0 V while its channel sits at vss, so
* an evaluation that lasted the whole low half period drained a held plate
* by 4 nA at ff_hot.

.subckt comparator inp inn clkc clkc_b trim5 trim4 trim3 trim2 trim1 trim0 dec vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* M3 is long so that it, not the input pair, sets the current. The pair then
* runs at a low current density at every corner.
XM3  tail  clki vss  vss sg13_lv_nmos w=0.5u l=1.0u  as=0.145p ad=0.145p ps=1.58u pd=1.58u
* input pair: area for the offset, width kept small because a gate held at
* vss tunnels to its drain and source in proportion to the width
XM1  n1    inp  tail vss sg13_lv_nmos w=8.0u l=0.8u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2  p1    inn  tail vss sg13_lv_nmos w=8.0u l=0.8u  as=2.32p ad=2.32p ps=16.58u pd=16.58u
* cross-coupled cascodes, minimum length: the slower node quenches when
* its cascode turns off
XM21 intn  intp n1   vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM22 intp  intn p1   vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* precharge of intp, intn and the inner nodes while clki is low, small
* because the reset lasts most of the period
XM4  intp  clki vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM5  intn  clki vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM6  n1    clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM7  p1    clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* fixed load of each int node, about 13 fF. The narrow input pair raised the
* trim step at ff_hot by 40 %, and this load with shorter trim units brings
* it back.
XCF1 vss   intp vss  vss sg13_lv_nmos w=1.0u l=1.0u  as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCF2 vss   intn vss  vss sg13_lv_nmos w=1.0u l=1.0u  as=0.29p ad=0.29p ps=2.58u pd=2.58u

Xtrim intp intn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss offset_trim

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* double-tail latch, tail on clkc_b. The tail is weak and long so that
* the latch cannot pull outp and outn up past M13 and M14 until an int node
* has fallen. A stronger tail fired the latch early, and its kickback
* flipped the first stage and left a static current until reset.
* Until the int nodes fall, the tail current runs straight through M13 and
* M14 to vss. At 0.3/0.5 um that crowbar was 95 fC a comparison at ff_hot,
* a fifth of the energy, so the tail is now narrower and longer.
XM8  tail1 clkc_b vdd   vdd sg13_lv_pmos w=0.15u l=1.0u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* opens the tail while clki_n is low, so the latch resets with the first stage
XM8s tail2 clki_n tail1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM9  outp  outn   tail2 vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XM10 outn  outp   tail2 vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XM11 outp  outn   vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM12 outn  outp   vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* hold the outputs low until the int node of their side falls, wider than
* the latch PMOS
XM13 outp  intn   vss   vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM14 outn  intp   vss   vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Reset after the decision
* ------------------------------------------------------------------------------
* en is precharged while clkc is low and falls once outp or outn has risen
* and the SR latch holds the same decision. Its keepers hold it through the
* rest of the evaluation, because outp and outn fall again as soon as the
* stages reset. The footer opens only while clkc is high, so the precharge
* never fights the pull-down.
* Without q and qb in the pull-down, en fell on a half-risen outp near the
* trip point, and the reset cut the latch off before set_n had crossed, so
* dec kept the previous decision (0.1 to 0.2 mV of hysteresis at ff_hot).
XME1 en    clkc   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper, loses to a decision at ss_cold
XME2 en    en_b   vdd   vdd sg13_lv_pmos w=0.15u l=0.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XME3 en    outp   enp   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMF3 enp   q      enf   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME4 en    outn   enn   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMF4 enn   qb     enf   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME5 en    en_b   enf   vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XME6 enf   clkc   vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME7 en_b  en     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME8 en_b  en     vss   vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* stage clock, clki = clkc AND en
XMK1 clki_n clkc  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMK2 clki_n en    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMK3 clki_n clkc  kn    vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMK4 kn     en    vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* drives M3 and the four precharge gates, about 8 fF
XMK5 clki  clki_n vdd   vdd sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMK6 clki  clki_n vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------
* Minimum inverters isolate outp and outn from the latch. Loaded directly,
* they saw a gate load that followed the stored bit, which showed up as
* about 2.5 mV of offset that depended on the previous decision.
XMI1 set_n outp   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI2 set_n outp   vss   vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMI3 rst_n outn   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI4 rst_n outn   vss   vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* NAND latch of minimum devices, q = NAND(set_n, qb). Benches start it with
* .ic on q and qb, because the operating point can leave it midway.
XMS1 q     set_n  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS2 q     qb     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS3 q     set_n  sn1   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS4 sn1   qb     vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS5 qb    rst_n  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS6 qb    q      vdd   vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS7 qb    rst_n  sn2   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS8 sn2   q      vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output driver for the controller input and its wire, dec = q
XMD1 dec   qb     vdd   vdd sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2 dec   qb     vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends comparator
