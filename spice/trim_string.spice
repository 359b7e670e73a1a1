* Trim tap string

.subckt trim_string en t1 t2 t3 t4 t5 t6 t7 vdd vss

* enable inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable switch, a few kOhm against 430 kOhm
xenable top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* upper string, 4.2 uA at 1.8 V
xupper top t7 vss sky130_fd_pr__res_high_po w=0.35 l=373.4

* tap segments, about 8.2 kOhm (34 mV) each
* The body-effect slope is near 0.15 mV of offset a mV of well bias, so 34 mV a tap
* gives about 5 mV a step. Tap impedance stays below 50 kOhm at t7.
xseg7 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg6 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg5 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg4 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg1 t1 vss vss sky130_fd_pr__res_high_po w=0.35 l=7.3

.ends trim_string
