.subckt strongarm_ff clk inp inn q qb vdd vss

* CLOCK INVERSE
xclockbarn clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load, clears only
xclockbarp clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load, clears only

* INPUT PAIR
* The sources sit at vss and the clocked devices are the feet above the drains. With a clocked
* tail precharged to vdd, a tap above vref conducted as soon as the tail began to fall and a tap
* at vref only later, so a falling tap was read from an earlier instant than a rising one.
* Low-threshold devices, because a standard nfet passes only about 6 uA/um with its gate at vref
* at ss_cold.
xinputp drain_p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1.4 fF on the tap in both phases
xinputn drain_n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1.4 fF on the tap in both phases

* DRAIN CLEAR
* A pair device whose tap rests at vss cannot empty its own drain, so both drains are cleared in
* reset and every decision starts from the same state.
xclearp drain_p clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
xclearn drain_n clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only

* FEET
* Each foot also caps its side's current. A tap far above vref then cannot outweigh a tap far
* below it, which is what made the rising taps read early. Narrower feet cap harder: 0.42 um
* splits odd and even by -7.6 ps at ss_cold and +20 ps at ff_hot, 1 um by -18 and +11 ps.
xfootp source_p clk drain_p vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ odd and even split balanced over the corners
xfootn source_n clk drain_n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ odd and even split balanced over the corners

* CROSS-COUPLED PAIR
xlatchnp out_p out_n source_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, minimum: short integration
xlatchnn out_n out_p source_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, minimum: short integration
xlatchpp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light outputs
xlatchpn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light outputs

* PRECHARGE
xprechargep out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xprechargen out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xprechargesp source_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xprechargesn source_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load

* OUTPUT BUFFERS
* Equal loads on both outputs whatever the SR latch holds, so a decision leaves no memory.
xsetn set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the output
xsetp set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trips below the losing output's dip to about 1 V
xresetn reset out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the output
xresetp reset out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trips below the losing output's dip to about 1 V

* SR LATCH
xqclear q reset vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the 1.26 um pull-up at ss_cold
xqbclear qb set vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the 1.26 um pull-up at ss_cold
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, q falls through xqclear
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one maj3 input and 2 fF of wire
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches q
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches q

.ends strongarm_ff
