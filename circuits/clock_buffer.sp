* ==============================================================================
* clock_buffer.sp        comparator clock gating and drivers
* ==============================================================================

.subckt clock_buffer clk cmp_en clkc clkc_b clkl vdd vss

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
XM1  clk_n  clk    vdd  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM2  clk_n  clk    vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Gating, gate_n = NAND(clk_n, cmp_en)
* ------------------------------------------------------------------------------
XM3  gate_n clk_n  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4  gate_n cmp_en vdd  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM5  gate_n clk_n  mid  vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM6  mid    cmp_en vss  vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ------------------------------------------------------------------------------
* Comparator clock drivers
* ------------------------------------------------------------------------------
* clkc is one inversion of gate_n and clkc_b two, so clkc_b trails by one
* small stage. Its latch tail then opens just after the first stage starts.
XM7  clkc   gate_n vdd  vdd sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM8  clkc   gate_n vss  vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM9  gate_d gate_n vdd  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM10 gate_d gate_n vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 clkc_b gate_d vdd  vdd sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM12 clkc_b gate_d vss  vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Controller clock driver
* ------------------------------------------------------------------------------
* sized for about 150 fF of flip-flop clock pins
XM13 clkl_n clk_n  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM14 clkl_n clk_n  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM15 clkl_d clkl_n vdd  vdd sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM16 clkl_d clkl_n vss  vss sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM17 clkl   clkl_d vdd  vdd sg13_lv_pmos w=6.0u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XM18 clkl   clkl_d vss  vss sg13_lv_nmos w=3.0u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCW1 clkc   vss cparasitic c=3f
XCW2 clkc_b vss cparasitic c=3f
XCW3 clkl   vss cparasitic c=5f
XCW4 gate_n vss cparasitic c=0.5f

.ends clock_buffer
