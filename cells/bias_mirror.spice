* TRACKING STACKS
* A short NMOS stack follows the inverter's drive over process. Thirty-two positions in series
* carry about 25 uA at tt. Each position is four 0.42 um fingers, strapped across, so the top
* position's mismatch averages over four fingers while each keeps a narrow finger's corner shift.
.subckt bias_nstack d g s b
xn1 d g n1 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn2 n1 g n2 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn3 n2 g n3 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn4 n3 g n4 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn5 n4 g n5 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn6 n5 g n6 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn7 n6 g n7 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn8 n7 g n8 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn9 n8 g n9 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn10 n9 g n10 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn11 n10 g n11 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn12 n11 g n12 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn13 n12 g n13 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn14 n13 g n14 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn15 n14 g n15 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn16 n15 g n16 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn17 n16 g n17 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn18 n17 g n18 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn19 n18 g n19 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn20 n19 g n20 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn21 n20 g n21 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn22 n21 g n22 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn23 n22 g n23 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn24 n23 g n24 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn25 n24 g n25 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn26 n25 g n26 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn27 n26 g n27 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn28 n27 g n28 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn29 n28 g n29 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn30 n29 g n30 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn31 n30 g n31 b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xn32 n31 g s b sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
.ends bias_nstack

* Three PMOS positions of three 0.42 um fingers in series take current from the tracking node as
* it rises with heat and supply.
.subckt bias_pstack d g s b
xp1 d g p1 b sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=3 ad=0.3654 as=0.3654 pd=3.39 ps=3.39
xp2 p1 g p2 b sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=3 ad=0.3654 as=0.3654 pd=3.39 ps=3.39
xp3 p2 g s b sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=3 ad=0.3654 as=0.3654 pd=3.39 ps=3.39
.ends bias_pstack

.subckt bias_mirror ibias range vbn vbp vdd vss

* The diodes and the copies are fingers of the line's 0.5/0.15 unit, so each ratio is a whole
* count. In fine, the NMOS diode's 2 units set 60/2 times its current in a cell's 60-unit starve,
* and the fine LSB is mostly the unstarved inverter delay. The pin's 20 uA is first multiplied by
* long devices, because a diode of a few units mismatches by tens of percent.
* In coarse, a starved stage waits for its input to reach the inverter's threshold, so the coarse
* LSB needs a current that falls by about 45% from -40 to 85 C and tracks process. A small
* tracking network sets that current on node x, and a wide copy of x feeds the NMOS diode, so
* the mirror draws about 235 uA at tt in coarse, the pin's 20 uA included.

* RANGE
xrbn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two switch gates
xrbp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* FRONT MIRROR
* Output fingers are 4/2 um, long enough to match within 1%. The input fingers are short on
* purpose: a short device's threshold moves more with process, so at ss_cold the outputs carry
* about 10% more than with a long input, and at ff_hot about 5% less.
* The front diode feeds only the fine path, so in coarse a switch takes five sixths of its
* current out. front_p then rises, and 80 ns after a change to fine vbp is within 0.5 mV of its
* final value.
xfin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fingers of 4/0.25 um at 5 uA, pin at 0.68 V at tt, 0.74 V at ss_cold
xfoutp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 58 uA into the PMOS diode at tt, in both ranges
xfoutr front_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.7 uA into the PMOS front diode at tt, in both ranges
xfoutrc front_n ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 18.3 uA more in fine, 22 uA in all
xsfront front_p range_b front_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in coarse
xfpin front_p front_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers; 8 left vbp 1.18 mV from final 80 ns after the change to fine at ff_hot
xfpout fine_n front_p vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=2 nf=19 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 104 uA into the NMOS diode at tt in fine
xsfine vbn range fine_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens in coarse, where the copies of x feed the NMOS diode

* TRACKING NODE
* In coarse the stacks' gates sit at range and range_b and their mix sets the current of x. The
* long NMOS adds the mobility's fall with heat, the short stacks the drive's spread over process,
* the bench share lifts the slow corner, and the PMOS stacks cancel most of the supply slope. The
* mix came from a fit of x's current to the current that each of the walk's twelve supply and
* temperature ends needs for a range ratio near 3.8.
xtl x range vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 fingers of 0.42/16, 7 uA at tt
xts x range vss vss bias_nstack $ 25 uA at tt
xtp1 x range_b vdd vdd bias_pstack $ 10.5 uA each at tt
xtp2 x range_b vdd vdd bias_pstack
* The bench share stays on in fine, so x rests about 80 mV above its coarse level and has only
* that far to go after a change. Held at vdd, x took 90 ns to come down through the copy's gates
* at ss_cold.
xfoutx x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 fingers of 0.5/2, 3.5 uA at tt
* x is a wide diode in weak inversion, 0.86 V at tt, close to the PMOS diode's vbp, so the
* tracking devices see the drain voltage their mix was fitted at.
xxd x x vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 13 uA at tt; 2 um fingers keep the copy's row short
xxc x_copy x vdd vdd sky130_fd_pr__pfet_01v8 w=476 l=0.5 nf=238 ad=138.04 as=138.04 pd=952.58 ps=952.58 $ 7.9 times x, 105 uA into the NMOS diode at tt
xxs vbn range_b x_copy vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=48 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ opens in fine; at 12 um its drop put the coarse LSB 0.4% longer at ss_cold

* NMOS DIODE
* The coarse units are switched at their gates, so no switch carries diode current.
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 4 the drawn line's fine LSB was 52 ps at tt
xdnc vbn gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=80 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 more in coarse; with 64 in all the coarse LSB spread by 3% under mismatch
xsnon gate_n range vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no DC current
xsnoff gate_n range_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* PMOS DIODE
* In fine, part of the PMOS diode current comes from a copy of the NMOS diode and the rest from the
* front mirror. In coarse the front mirror's share stays and 6 more copy units follow vbn. The
* coarse LSB rests mostly on the NMOS starves, so this side is kept small.
xrn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 1 the fine LSB was 1 ps longer
xrnc vbp gate_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 more in coarse
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 units; 4 left vbp 1.8 mV from final 80 ns after the change to fine
xdpc vbp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=60 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 more in coarse, 66 in all
xspon gate_p range_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no DC current
xspnon gate_p range vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vbp where the PMOS alone is too weak (ss_cold)
xspoff gate_p range vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* DECOUPLING
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the line's gate-drain kick
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF against the line's gate-drain kick

.ends bias_mirror
