* LOGIC LEVELS
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.model one d_pullup
.model zero d_pulldown

* STIMULUS
vclk clk 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 18n 0 18.02n 0.7)
vcmp cmp 0 pwl(0 0 60n 0 60.02n 0.7 260n 0.7 260.02n 0)
vup upflag 0 pwl(0 0 462n 0 462.02n 0.7 470n 0.7 470.02n 0)
vdn dnflag 0 pwl(0 0 542n 0 542.02n 0.7 550n 0.7 550.02n 0)

ahi hi one
alo lo zero
ain [clk rst_n cmp upflag dnflag] [dclk drst dcmp dup ddn] to_logic

* INTEGRAL PATH
* preset 256.0, then in[29:0] with locked 0, kp 8, kf 16 (2 codes) and ki 128 (0.5 code)
alogic [hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+       lo
+       lo lo lo lo hi lo lo lo
+       lo lo lo hi lo lo lo lo
+       hi lo lo lo lo lo lo lo
+       ddn dup dcmp drst dclk]
+      [dhold dhigh dlow dclear dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] intpath

aout [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dclear dlow dhigh dhold]
+    [c0 c1 c2 c3 c4 c5 c6 c7 c8 clear clamp_low clamp_high hold] to_analog

* The adc_bridge jitters by up to one time step, so the step is held at 10 ps.
.control
set num_threads=1
tran 10p 640n 0 10p
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8)) / 0.7
meas tran code_reset find code at=18n
meas tran code_start avg code from=59n to=75n
meas tran code_rise avg code from=243n to=259n
meas tran code_fall avg code from=443n to=459n
meas tran code_before_up avg code from=459n to=475n
meas tran code_up find code at=479n
meas tran code_before_dn avg code from=539n to=555n
meas tran code_dn find code at=559n
meas tran clear_time integ v(clear) from=440n to=640n
meas tran clamp_time integ v(clamp_high) from=20n to=640n
meas tran hold_first find v(hold) at=0.5n
meas tran clear_first find v(clear) at=0.5n
meas tran hold_release when v(hold)=0.35 fall=1
meas tran hold_time integ v(hold) from=20n to=640n
.endc
