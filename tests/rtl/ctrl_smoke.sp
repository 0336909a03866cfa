* ctrl_smoke: ctrl_cosim (the whole deltatile_ctrl) under ngspice d_cosim (Icarus), N = 16,
* F = 8192 (1/8), BAND = 4, K_LAG = 1.
*
* Sources: clk_ref 250 MHz rising at 4 ns + 4 ns * c; clk_div (phi0) the same clock 100 ps
* earlier; rst_n low until 5 ns; bb low. 0 to 0.7 V with 10 ps edges, through adc_bridge at
* 0.35 V (1 ps delays: the bridges' default delay is 1 ns). Outputs through dac_bridge (0 / 0.7 V,
* 10 ps edges) into 10 kohm. 21 reference cycles: one in reset, then 20. The output table
* out.txt is checked by ctrl_check.tcl; ctrl.vvp must be in the run folder.

vref  ref  0 pulse(0 0.7 4n   10p 10p 1.99n 4n)
vdiv  div  0 pulse(0 0.7 3.9n 10p 10p 1.99n 4n)
vrst  rst  0 pwl(0 0 5n 0 5.01n 0.7)
vbb   bbi  0 0
rs_ref ref 0 100k
rs_div div 0 100k
rs_rst rst 0 100k
rs_bb  bbi 0 100k

* din = {clk_ref, clk_div, rst_n, bb}: the first node of a bracket is the vector's MSB.
a_in  [ref div rst bbi] [dref ddiv drst dbb] adc_in
.model adc_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* dout = {ratio[4:0], k[15:0], band[2:0], icode[3:0], hold, fast, locked, cal_failed}.
a_logic [dref ddiv drst dbb]
+ [dratio4 dratio3 dratio2 dratio1 dratio0 dk15 dk14 dk13 dk12 dk11 dk10 dk9 dk8 dk7
+  dk6 dk5 dk4 dk3 dk2 dk1 dk0 dband2 dband1 dband0 dicode3 dicode2 dicode1 dicode0 dhold
+  dfast dlocked dcal_failed] null dut
* d_cosim adds its own output delay (1 ns unless set): 20 ps here, the registers' clock-to-output
* time, as in the loop deck.
.model dut d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=20p

a_out [dratio4 dratio3 dratio2 dratio1 dratio0 dk15 dk14 dk13 dk12 dk11 dk10 dk9 dk8 dk7
+      dk6 dk5 dk4 dk3 dk2 dk1 dk0 dband2 dband1 dband0 dicode3 dicode2 dicode1 dicode0 dhold
+      dfast dlocked dcal_failed]
+     [ratio4 ratio3 ratio2 ratio1 ratio0 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2
+      k1 k0 band2 band1 band0 icode3 icode2 icode1 icode0 hold fast locked cal_failed] dac_out
.model dac_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)

rl_ratio4 ratio4 0 10k
rl_ratio3 ratio3 0 10k
rl_ratio2 ratio2 0 10k
rl_ratio1 ratio1 0 10k
rl_ratio0 ratio0 0 10k
rl_k15 k15 0 10k
rl_k14 k14 0 10k
rl_k13 k13 0 10k
rl_k12 k12 0 10k
rl_k11 k11 0 10k
rl_k10 k10 0 10k
rl_k9 k9 0 10k
rl_k8 k8 0 10k
rl_k7 k7 0 10k
rl_k6 k6 0 10k
rl_k5 k5 0 10k
rl_k4 k4 0 10k
rl_k3 k3 0 10k
rl_k2 k2 0 10k
rl_k1 k1 0 10k
rl_k0 k0 0 10k
rl_band2 band2 0 10k
rl_band1 band1 0 10k
rl_band0 band0 0 10k
rl_icode3 icode3 0 10k
rl_icode2 icode2 0 10k
rl_icode1 icode1 0 10k
rl_icode0 icode0 0 10k
rl_hold hold 0 10k
rl_fast fast 0 10k
rl_locked locked 0 10k
rl_cal_failed cal_failed 0 10k

.tran 2p 84n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata out.txt v(ratio4) v(ratio3) v(ratio2) v(ratio1) v(ratio0) v(k15) v(k14) v(k13) v(k12) v(k11) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0) v(band2) v(band1) v(band0) v(icode3) v(icode2) v(icode1) v(icode0) v(hold) v(fast) v(locked) v(cal_failed)
echo ctrl_smoke: analysis done
quit
.endc
.end
