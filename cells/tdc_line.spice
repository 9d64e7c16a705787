.subckt tdc_line start ibias range d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 vdd vss

* BIAS
xbias ibias range vbn vbp vdd vss bias_mirror

* LINE
* The front dummy gives cell 1 a starved input edge; the end dummy loads d32 like any other tap.
xfront start d0 vbp vbn vdd vss delay_cell
x1 d0 d1 vbp vbn vdd vss delay_cell
x2 d1 d2 vbp vbn vdd vss delay_cell
x3 d2 d3 vbp vbn vdd vss delay_cell
x4 d3 d4 vbp vbn vdd vss delay_cell
x5 d4 d5 vbp vbn vdd vss delay_cell
x6 d5 d6 vbp vbn vdd vss delay_cell
x7 d6 d7 vbp vbn vdd vss delay_cell
x8 d7 d8 vbp vbn vdd vss delay_cell
x9 d8 d9 vbp vbn vdd vss delay_cell
x10 d9 d10 vbp vbn vdd vss delay_cell
x11 d10 d11 vbp vbn vdd vss delay_cell
x12 d11 d12 vbp vbn vdd vss delay_cell
x13 d12 d13 vbp vbn vdd vss delay_cell
x14 d13 d14 vbp vbn vdd vss delay_cell
x15 d14 d15 vbp vbn vdd vss delay_cell
x16 d15 d16 vbp vbn vdd vss delay_cell
x17 d16 d17 vbp vbn vdd vss delay_cell
x18 d17 d18 vbp vbn vdd vss delay_cell
x19 d18 d19 vbp vbn vdd vss delay_cell
x20 d19 d20 vbp vbn vdd vss delay_cell
x21 d20 d21 vbp vbn vdd vss delay_cell
x22 d21 d22 vbp vbn vdd vss delay_cell
x23 d22 d23 vbp vbn vdd vss delay_cell
x24 d23 d24 vbp vbn vdd vss delay_cell
x25 d24 d25 vbp vbn vdd vss delay_cell
x26 d25 d26 vbp vbn vdd vss delay_cell
x27 d26 d27 vbp vbn vdd vss delay_cell
x28 d27 d28 vbp vbn vdd vss delay_cell
x29 d28 d29 vbp vbn vdd vss delay_cell
x30 d29 d30 vbp vbn vdd vss delay_cell
x31 d30 d31 vbp vbn vdd vss delay_cell
x32 d31 d32 vbp vbn vdd vss delay_cell
xend d32 dend vbp vbn vdd vss delay_cell

* END LOAD
* gates of a cell input and of a sampler input
xload_n vss dend vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xload_p vdd dend vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_sampler vss dend vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tdc_line
