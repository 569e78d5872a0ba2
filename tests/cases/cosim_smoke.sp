copsteer logic d_cosim smoke test
* ============================================================================
* cosim_smoke.sp
* Logic through d_cosim, bridges and a few codes
* ============================================================================

.param vdd=1.2 period=4n edge=50p

* ----------------------------------------------------------------------------
* Compiled logic
* ----------------------------------------------------------------------------
* The path is relative to the folder ngspice runs in. delay is the kit's
* fast-corner CLK to Q of sg13g2_dfrbpq_1 (see copsteer_logic_cosim.sv).
.model logic_cosim d_cosim simulation="ivlng" delay=105.849p
+ sim_args=["build/rtl/copsteer_logic_cosim.vvp"]

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Rising clock edges cross VDD/2 at 1.025 ns + k x 4 ns. Inputs move at
* 3 ns + k x 4 ns, half a period from the sampling edges.
*
*   time      rst_n  dem_en  code  seen on u and b after
*   0 ns      0      0       00    -
*   7 ns      1      0       A5    13.025 ns
*   11 ns     1      0       3C    17.025 ns
*   15 ns     1      1       F0    21.025 ns
*   19 ns     1      1       80    25.025 ns, held to the end
vclk   clk    0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vrst   rst_n  0 pwl(0 0 7n 0 7.05n {vdd})
vdem   dem_en 0 pwl(0 0 15n 0 15.05n {vdd})

* code A5 3C F0 80, one source a bit
vc0 code0 0 pwl(0 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
vc1 code1 0 pwl(0 0)
vc2 code2 0 pwl(0 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0)
vc3 code3 0 pwl(0 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)
vc4 code4 0 pwl(0 0 11n 0 11.05n {vdd} 19n {vdd} 19.05n 0)
vc5 code5 0 pwl(0 0 7n 0 7.05n {vdd} 19n {vdd} 19.05n 0)
vc6 code6 0 pwl(0 0 15n 0 15.05n {vdd} 19n {vdd} 19.05n 0)
vc7 code7 0 pwl(0 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 15n 0 15.05n {vdd})

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------
ain [clk rst_n dem_en code0 code1 code2 code3 code4 code5 code6 code7]
+   [clk_d rst_n_d dem_en_d code0_d code1_d code2_d code3_d code4_d code5_d
+    code6_d code7_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Vector ports are listed MSB first, so clk closes the input list.
alogic [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+       dem_en_d rst_n_d clk_d]
+      [b3_d b2_d b1_d b0_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d u6_d
+       u5_d u4_d u3_d u2_d u1_d u0_d] logic_cosim

aout [u0_d u1_d u2_d u3_d u4_d u5_d u6_d u7_d u8_d u9_d u10_d u11_d u12_d
+     u13_d u14_d b0_d b1_d b2_d b3_d]
+    [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+ input_load=1f t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Readout
* ----------------------------------------------------------------------------
bones  ones  0 v=(v(u0)+v(u1)+v(u2)+v(u3)+v(u4)+v(u5)+v(u6)+v(u7)+v(u8)
+ +v(u9)+v(u10)+v(u11)+v(u12)+v(u13)+v(u14))/{vdd}
bword  word  0 v=(v(u0)+2*v(u1)+4*v(u2)+8*v(u3)+16*v(u4)+32*v(u5)+64*v(u6)
+ +128*v(u7)+256*v(u8)+512*v(u9)+1024*v(u10)+2048*v(u11)+4096*v(u12)
+ +8192*v(u13)+16384*v(u14))/{vdd}
bbin   lsb   0 v=(v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/{vdd}

.control
set num_threads=1
save clk u0 u9 b0 ones word lsb
tran 5p 49n 0 5p

* Sample times sit mid-cycle, after the outputs have settled.
meas tran ones_reset    find v(ones) at=3n
meas tran ones_a5       find v(ones) at=15n
meas tran word_a5       find v(word) at=15n
meas tran lsb_a5        find v(lsb)  at=15n
meas tran ones_3c       find v(ones) at=19n
meas tran lsb_3c        find v(lsb)  at=19n
meas tran ones_f0       find v(ones) at=23n
meas tran ones_80_1     find v(ones) at=27n
meas tran ones_80_2     find v(ones) at=31n
meas tran ones_80_3     find v(ones) at=35n
meas tran ones_80_4     find v(ones) at=39n
meas tran ones_80_5     find v(ones) at=43n
meas tran ones_80_6     find v(ones) at=47n
meas tran word_80_1     find v(word) at=27n
meas tran word_80_2     find v(word) at=31n
meas tran word_80_3     find v(word) at=35n
meas tran word_80_4     find v(word) at=39n
meas tran word_80_5     find v(word) at=43n
meas tran word_80_6     find v(word) at=47n

* Fourth and fifth rising clock edges, 13.025 ns and 17.025 ns
meas tran clk_to_u_rise trig v(clk) val=0.6 rise=4 targ v(u0) val=0.6 rise=1
meas tran clk_to_u_fall trig v(clk) val=0.6 rise=5 targ v(u9) val=0.6 fall=1
meas tran clk_to_b_rise trig v(clk) val=0.6 rise=4 targ v(b0) val=0.6 rise=1

let ones_80 = vector(6)
let ones_80[0] = ones_80_1
let ones_80[1] = ones_80_2
let ones_80[2] = ones_80_3
let ones_80[3] = ones_80_4
let ones_80[4] = ones_80_5
let ones_80[5] = ones_80_6
let ones_80_min = vecmin(ones_80)
let ones_80_max = vecmax(ones_80)
let word_80_changes = (word_80_1 ne word_80_2) + (word_80_2 ne word_80_3)
+ + (word_80_3 ne word_80_4) + (word_80_4 ne word_80_5) + (word_80_5 ne word_80_6)
let clk_to_u_rise_ps = clk_to_u_rise * 1e12
let clk_to_u_fall_ps = clk_to_u_fall * 1e12
let clk_to_b_rise_ps = clk_to_b_rise * 1e12

echo
echo "ones_reset        = $&ones_reset"
echo "ones_dem_off_a5   = $&ones_a5"
echo "word_dem_off_a5   = $&word_a5"
echo "lsb_a5            = $&lsb_a5"
echo "ones_dem_off_3c   = $&ones_3c"
echo "lsb_3c            = $&lsb_3c"
echo "ones_dem_on_f0    = $&ones_f0"
echo "ones_dem_on_80_min = $&ones_80_min"
echo "ones_dem_on_80_max = $&ones_80_max"
echo "word_dem_on_80_1  = $&word_80_1"
echo "word_dem_on_80_2  = $&word_80_2"
echo "word_dem_on_80_3  = $&word_80_3"
echo "word_dem_on_80_4  = $&word_80_4"
echo "word_dem_on_80_5  = $&word_80_5"
echo "word_dem_on_80_6  = $&word_80_6"
echo "word_dem_on_80_changes = $&word_80_changes"
echo "clk_to_u_rise_ps  = $&clk_to_u_rise_ps"
echo "clk_to_u_fall_ps  = $&clk_to_u_fall_ps"
echo "clk_to_b_rise_ps  = $&clk_to_b_rise_ps"
.endc

.end
