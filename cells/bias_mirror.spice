.subckt bias_mirror ibias range vbn vbp vdd vss

* Every diode and replica device is a set of fingers of the line's 0.5/0.15 unit, so each
* ratio is a whole count. The line's NMOS starve has 40 units: 2 diode units give 20 x 20 uA
* = 400 uA (fine) and 25 give 32 uA (coarse). That current ratio of 12.5 makes a delay ratio
* near 4, because each stage keeps an intrinsic delay that the current does not scale.

* RANGE
xrbn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
xrbp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, drives one switch gate

* REFERENCE DIODE
xdf ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units at 20 uA/um, pin at 0.93 V at ss_cold
xdc diode_extra ibias vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 nf=23 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ 23 more units in coarse, 25 in all
xsd ibias range diode_extra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops a few mV at 18 uA, extra units stay saturated
* The pin and the line's gate net are separate ports, so a short poly strap joins them.
xstrap ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ 1.5 kOhm, small against the diode's 5 kOhm of 1/gm

* REPLICA
* Two replica units for each diode unit in both ranges keep the replica at 40 uA in either, so
* vbp settles at one speed. The PMOS diode has 2 units for each replica unit, as the line has
* 80 PMOS units for 40 NMOS units, so each line PMOS carries its NMOS current.
xrf vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units, twice the fine diode
xrc replica_extra vbn vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=46 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 46 more in coarse, twice the coarse diode
xsr vbp range replica_extra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the diode switch
xpf vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units, 2 per fine replica unit
xpc pmos_extra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=92 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 92 more in coarse, 2 per coarse replica unit
xsp vbp range_b pmos_extra vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in coarse, drop well inside the extra units' saturation margin

* DECOUPLING
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF by 1 pF of gates and 1 pF at the pin: C/gm = 12 ns, 1 mV in 80 ns
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF by 1.7 pF of gates: C/gm = 6 ns at 40 uA, vbp follows vbn

.ends bias_mirror
