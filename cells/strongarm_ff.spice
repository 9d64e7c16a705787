.subckt strongarm_ff clk inp inn q qb vdd vss

* TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ odd and even offsets about 20 ps apart at 1 um, 3.6 ps at 2.5 um

* INPUT PAIR
* Low-threshold devices, because a standard nfet passes only about 6 uA/um with its gate at vref
* at ss_cold. At 0.15 um the low-threshold nfet still gives about three times the current there.
xinputp drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ input capacitance with the dummy under 2 fF in both phases
xinputn drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ input capacitance with the dummy under 2 fF in both phases

* CROSS-COUPLED PAIR
xlatchnp out_p out_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, minimum: short integration, 35 ps sooner at ss_cold
xlatchnn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, minimum: short integration, 35 ps sooner at ss_cold
xlatchpp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light outputs
xlatchpn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light outputs

* PRECHARGE
* The tail node is precharged too, so that every decision starts from vdd whatever the tap did
* before. Left floating, it holds vdd less a threshold after a tap at vdd and only vref less a
* threshold after a tap at vss, and even and odd samplers then start apart.
xprechargep out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xprechargen out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
xprechargetail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load

* KICKBACK DUMMIES
* When the tail falls, the input pair forms its channels and draws charge from the tap. Each
* dummy's channel collapses at the same moment, because its source and drain follow the inverse
* of the tail node, and returns most of that charge. The inverter is not in the sampling path.
xdummyp tail_bar inp tail_bar vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 kOhm tap offset -3.2 to 2.8 mV over the corners, 0.5 and 0.7 um fail a corner
xdummyn tail_bar inn tail_bar vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 kOhm tap offset -3.2 to 2.8 mV over the corners, 0.5 and 0.7 um fail a corner
xtailbarn tail_bar tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the tail node
xtailbarp tail_bar tail vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises with the input pair's turn-on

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
