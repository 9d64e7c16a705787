.subckt delay_cell in out vbp vbn vdd vss

* STARVE AND INVERTER
* 76 units: mirrors the replica diode, same current as the NMOS side
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31.92 l=0.15 nf=76 ad=9.2568 as=9.2568 pd=64.42 ps=64.42
* carries the starving current at ss_cold without the tap load growing past the table's
xip out in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin out in sn vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 38 units at the diode density: 380 uA fine
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 nf=38 ad=4.6284 as=4.6284 pd=32.5 ps=32.5

.ends delay_cell
