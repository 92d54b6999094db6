* Husotherm sensor on its supplies, with the co-simulated logic

.include $ROOT/spice/husotherm_digital_cosim.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/husotherm_analog.spice

* Start power-down nodes at a solvable operating point
.option rshunt=1e12

* Solve with KLU, which takes the same timepoints about 9 % faster here; no deck that
* includes this file runs .noise, which KLU breaks
.option klu

* Supplies, with vdda ramped so that the operating point starts from a dead sensor
vvdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 {vddd}

* Clock with its first rising edge at 0.5 us, reset released at 1.2 us
vclk clk_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 1.2u 0 1.202u {vddd})
rrst rst_source rst_n 1k
rstart start_source start 1k

* Logic with trim 0, and the analog part
xlogic vddd 0 clk rst_n start bit 0 0 0 0 0 0 0 0 0 0 0 0
+ enable clk_a busy ready final invalid
+ temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12 temp13
+ husotherm_digital_cosim
xsensor vdda vddd 0 enable clk_a bit husotherm_analog
