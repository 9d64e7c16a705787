.subckt delay_cell in out vbp vbn vdd vss

* STARVE AND INVERTER
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=80 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 units at 10 uA/um, gm/ID 7 in fine (gm/ID table)
xip out in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrower lengthens t0 and spreads the range ratio over corners (delay table)
xin out in sn vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2.5x under the PMOS, rise and fall within 5% at tt
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 units at 20 uA/um, gm/ID 10: 400 uA fine, 32 uA coarse (delay table)

.ends delay_cell
