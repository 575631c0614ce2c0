divider chain through every ordered pair of moduli 20 to 28
.include $ROOT/analog/divider.spice

.param fclk=2.4g launch=0.5n restart_fall=3.1n tstop=900n

* clock from the converter's output stage
* the first inverter biases itself through rbias, so the sine crosses its threshold and the duty stays near 50% at every corner.
vbench bench 0 {vdd}
vsine sine 0 sin(0 {vdd/2} {fclk})
csine sine clk_in 100f
rbias clk_in clkb 20k
xclk_p1 clkb clk_in bench bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_n1 clkb clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_p2 clk clkb bench bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk_n2 clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwclk clk 0 3f

* restart from the logic, released between clock edges
vrestart restart_source 0 pwl(0 {vdd} {restart_fall} {vdd} {restart_fall+50p} 0)
rrestart restart_source restart 1k

* modulus register on divclk
* bench/divider.py writes divider_walk.txt, and launch is the register's delay from divclk to p.
adivclk [divclk] [divclk_logic] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
azero zero pulldown
.model pulldown d_pulldown(load=1f)
aword [zero] divclk_logic null [w3 w2 w1 w0] walk
.model walk d_state(clk_delay={launch} reset_delay=1p state_file="divider_walk.txt" reset_state=0
+ input_load=1f clk_load=1f reset_load=1f)
aword_out [w3 w2 w1 w0] [p3_source p2_source p1_source p0_source] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
rp3 p3_source p3 1k
rp2 p2_source p2 1k
rp1 p1_source p1 1k
rp0 p0_source p0 1k

* chain and its loads
vdd vdd 0 {vdd}
xdivider clk p3 p2 p1 p0 restart div divclk vdd 0 divider
cdiv div 0 5f
cwdiv div 0 20f
cdivclk divclk 0 10f
cwdivclk divclk 0 50f

* ten steps a clk period with loose tolerances and device bypass
* the counts come from edges, and the divclk delay stays within 0.01 period of its value at 50 steps and the default tolerances.
.save v(vdd) v(clk) v(div) v(divclk) v(restart) i(vdd)
.tran {1/(10*fclk)} {tstop} 0 {1/(10*fclk)}
.options method=trap bypass=1 reltol=1e-2 abstol=1e-10 vntol=1e-4

.control
run
write divider.raw v(vdd) v(clk) v(div) v(divclk) v(restart) i(vdd)
rusage all
.endc
.end
