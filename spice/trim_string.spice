* Trim tap string

.subckt trim_string en t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vss

* enable inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable switch, a few kOhm against 800 kOhm
xenable top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The string is 800 kOhm, which holds it near 2.5 uA at 1.98 V and 85 C for the standby
* budget. Every resistor is two equal units in series, so the tap ratios stay those of
* the 400 kOhm first cut at every corner.

* upper string, 2.2 uA at 1.8 V
xupper_a top upper_m vss sky130_fd_pr__res_high_po w=0.35 l=373.4
xupper_b upper_m t7 vss sky130_fd_pr__res_high_po w=0.35 l=373.4

* tap segments, about 16 kOhm (34 mV) each
* The body-effect slope is near 0.15 mV of offset a mV of well bias, so 34 mV a tap
* gives about 5 mV a step.
xseg7_a t7 m7 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg7_b m7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg6_a t6 m6 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg6_b m6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg5_a t5 m5 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg5_b m5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg4_a t4 m4 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg4_b m4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg3_a t3 m3 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg3_b m3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg2_a t2 m2 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg2_b m2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg1_a t1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xseg1_b m1 vss vss sky130_fd_pr__res_high_po w=0.35 l=7.3

* tap reservoirs, 1 pF each
* The top tap is near 95 kOhm. Hold every tap against the evaluation kicks of up to four
* wells, so a tapped well recovers through its own feed like a grounded one.
xhold7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xhold1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

.ends trim_string
