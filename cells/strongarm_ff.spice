.subckt strongarm_ff clk inp inn q qb vdd vss

* LOCAL CLOCK
* The latch stage is enabled one inverter ahead of the input stage. At ff_hot the input stage
* discharges in about 50 ps, and a latch that starts late loses the input difference.
xclockbarn clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall, enables the latch first
xclockbarp clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset edge is not timed, 1.7 fF on the spine
xclockdelayn clock_delayed clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset edge is not timed
xclockdelayp clock_delayed clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast rise into the foot and precharge gates

* INPUT STAGE
* Low-threshold devices, because a standard nfet passes only about 6 uA at vref at ss_cold and
* the latch then decides on its own memory.
* The pair's sources sit at vss and its drains are switched by a clocked foot, so the pair
* keeps one channel charge in reset and evaluation and returns no net kickback per edge.
xinputp foot_p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, long so the latch still leads at ff_hot
xinputn foot_n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, long so the latch still leads at ff_hot
xfootp integrate_p clock_delayed foot_p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small foot node, little common-mode charge sharing
xfootn integrate_n clock_delayed foot_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small foot node, little common-mode charge sharing
xprechargep integrate_p clock_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light integrating node
xprechargen integrate_n clock_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light integrating node

* LATCH STAGE
xlatchtail latch_supply clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ regenerates in about 150 ps at ss_cold
xlatchpp decide_p decide_n latch_supply vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the release devices early in the discharge
xlatchpn decide_n decide_p latch_supply vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the release devices early in the discharge
xlatchnp decide_p decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls the losing side back to vss
xlatchnn decide_n decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls the losing side back to vss
xreleasep decide_p integrate_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the latch in reset
xreleasen decide_n integrate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the latch in reset

* SR LATCH
xsetbarn set_bar decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
xsetbarp set_bar decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the latch
xresetbarn reset_bar decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
xresetbarp reset_bar decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the latch
xqsetn q set_bar set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xqholdn set_stack qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xqsetp q set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one maj3 input and 2 fF of wire
xqholdp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one maj3 input and 2 fF of wire
xqbresetn qb reset_bar reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xqbholdn reset_stack q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xqbresetp qb reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches q
xqbholdp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches q

.ends strongarm_ff
