.subckt delay_cell in out vbp vbn vdd vss

* STARVE AND INVERTER
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=120 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 units, twice the NMOS starve; 80 left the drawn line 46% slow
xip out in sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ at 4 um the drawn tap's 5.4 fF gave 48 ps unstarved, more than the LSB
xin out in sn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2.5x under the PMOS, rise and fall within 5% at tt
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=60 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 units: 15 times the fine diode, 60/66 of the coarse one

.ends delay_cell
