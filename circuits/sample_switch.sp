* ==============================================================================
* sample_switch.sp       bootstrapped sampling pair, cal and top reset
* ==============================================================================

* ------------------------------------------------------------------------------
* One bootstrapped side
* ------------------------------------------------------------------------------

* The switch and the devices whose gate sees the boosted node sit in isolated
* p-wells (wp, cbb) so that no gate-to-bulk pair exceeds vdd. The well wp
* follows vin while sampling and returns to vss in hold.

* The plate is reached only through the plate stack (gate gs). Its far end,
* mid, is held at vss in hold, and the cal and reset stacks hang on mid, so
* their leakage never reaches a plate. In calibration gs is joined to the
* precharged cbt (vdd) while g stays low, which connects the plate to mid
* and keeps vin out.

.subckt sample_switch_side vin top mid smp smpb park cal vdd vss

* input device
XMsa    vin   g     mid   wp   sg13_lv_nmos w=0.60u l=0.13u as=0.162p ad=0.162p ps=1.74u pd=1.74u  $ 1.6 kohm at ss_cold, its leakage goes to mid
XMt     mid   park  vss   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, holds mid against nA of leakage

* plate stack
* Three devices of twice the minimum width leak about 0.3 nA at ff_hot with
* 1.0 V across them. A weaker stack lets the plate fall behind the rising
* gate, which overstresses XMsd during a reversal and slows the falling
* edge at ss_cold. Minimum length on purpose, because long lv devices have
* a lower threshold and leak more at ff_hot.
XMsb    mid   gs    s1    wp   sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ 3.2 kohm at ss_cold
XMsc    s1    gs    s2    wp   sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ 3.2 kohm at ss_cold
XMsd    s2    gs    top   wp   sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ 3.2 kohm at ss_cold

* well switching
XMwon   vin   g     wp    wp   sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, carries only well charge
XMwoff  wp    smpb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, carries only well charge

* boot capacitor and its precharge
XCb     cbt   cbb   cap_cmim l=9u w=9u  $ about 125 fF, boost near 0.8 vdd with two gate nodes
XMct    cbt   g     vdd   cbt  sg13_lv_pmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ recharges Cb within the hold
XMcb    cbb   smpb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, resets cbb within the hold

* bottom plate to vin
* Weak on purpose, with Cs on cbb: the boosted gate must rise no faster than
* the top plate follows, or a plate still near 0 V sees vin + vdd.
XMin    vin   g     cbb   cbb  sg13_lv_nmos w=0.15u l=1.00u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ weak and long, sets the boosted rise
XCs     cbb   vss   cap_cmim l=8u w=8u  $ about 100 fF, slows cbb with XMin

* boosted node to the input gate
XMgt    g     pg    cbt   cbt  sg13_lv_pmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ gate charge only
XMpg    pg    g     cbt   cbt  sg13_lv_pmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt only
XMpd1   pg    smp   cbb   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt only
XMpd2   pg    g     cbb   cbb  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt only

* boosted node to the plate stack gate, and cbt to it in calibration
* XMpd3 waits for g, so the two gate loops do not start together and lift
* cbb before either has turned on.
XMgt2   gs    pg2   cbt   cbt  sg13_lv_pmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, loses to XMgs1 when cal falls
XMpg2   pg2   gs    cbt   cbt  sg13_lv_pmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt2 only
XMpd3   pg2   g     cbb   cbb  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt2 only
XMpd4   pg2   gs    cbb   cbb  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, gate of XMgt2 only
XMpc    pg2   cal   vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ overrides XMpg2 when cal rises

* gate pull-downs in hold
* XMgd1 and XMgs1 keep the boosted gates off the drains below them.
XMgd1   g     vdd   gx    wp   sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ discharges the gate in a few ns
XMgd2   gx    smpb  vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ discharges the gate in a few ns
XMgs1   gs    vdd   gsx   wp   sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ discharges the gate in a few ns
XMgs2   gsx   park  vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ discharges the gate in a few ns

* wire loads
XWg     g     vss   cparasitic c=1.5f
XWgs    gs    vss   cparasitic c=1.5f
XWcbt   cbt   vss   cparasitic c=1.5f
XWcbb   cbb   vss   cparasitic c=1.5f
XWpg    pg    vss   cparasitic c=0.5f
XWpg2   pg2   vss   cparasitic c=0.5f

.ends sample_switch_side

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------

.subckt sample_switch vinp vinn topp topn smp cal topreset vdd vss

* sample clock inverter
XMin    smpb  smp   vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ local gate load
XMip    smpb  smp   vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.162p ad=0.162p ps=1.74u pd=1.74u  $ twice n for balanced edges

* hold outside calibration (park)
XMkn1   park  smp   vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ local gate load
XMkn2   park  cal   vss   vss  sg13_lv_nmos w=0.30u l=0.13u as=0.081p ad=0.081p ps=1.14u pd=1.14u  $ local gate load
XMkp1   park1 smp   vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.162p ad=0.162p ps=1.74u pd=1.74u  $ series pair, twice the inverter p
XMkp2   park  cal   park1 vdd  sg13_lv_pmos w=0.60u l=0.13u as=0.162p ad=0.162p ps=1.74u pd=1.74u  $ series pair, twice the inverter p

* sampling switches
XP      vinp  topp  midp  smp  smpb  park  cal  vdd  vss  sample_switch_side
XN      vinn  topn  midn  smp  smpb  park  cal  vdd  vss  sample_switch_side

* cal switch between the mid nodes
XMca    midp  cal   cal1  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, on-resistance is not critical
XMcb    cal1  cal   midn  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, on-resistance is not critical

* top reset from midn, topp follows through the cal switch
XMra    midn  topreset  rst1  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, reset has a whole period
XMrb    rst1  topreset  vss   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.041p ad=0.041p ps=0.84u pd=0.84u  $ minimum, reset has a whole period

* wire loads
XWpark  park  vss   cparasitic c=1.0f

.ends sample_switch
