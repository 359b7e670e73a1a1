* Well bias switch

.subckt well_bias t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 sign pwa pwb vdd vss

* code and sign complements
xcode_n0 code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_p0 code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_n1 code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_p1 code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_n2 code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_p2 code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_n sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_p sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The tap is picked by a binary tree of NMOS switches in place of a 3:8 decoder with one
* switch a tap. The tree needs 14 switches instead of about 60 devices, and every tap
* passes three switches in series, so the path resistance is the same for each code.

* code0 level, t0 is vss
xsel01_0 s01 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel01_1 s01 code0 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel23_2 s23 code_b0 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel23_3 s23 code0 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel45_4 s45 code_b0 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel45_5 s45 code0 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel67_6 s67 code_b0 t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel67_7 s67 code0 t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code1 level
xsel03_01 s03 code_b1 s01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel03_23 s03 code1 s23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel47_45 s47 code_b1 s45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel47_67 s47 code1 s67 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code2 level
xsel_03 tap code_b2 s03 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_47 tap code2 s47 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign switches, the other well to vss
* Sign 1 biases the inp device, which lowers its threshold and moves the offset negative.
xsign_a well_a sign tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_b well_b sign_b tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xground_a well_a sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xground_b well_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* matched well feeds, 33 kOhm each, so both wells recover alike after an evaluation
* They set a recovery near 25 ns with the reservoirs, which outweighs the switch tree.
xfeed_a well_a pwa vss sky130_fd_pr__res_high_po w=0.35 l=32.8
xfeed_b well_b pwb vss sky130_fd_pr__res_high_po w=0.35 l=32.8

* well reservoirs, 600 fF each
* Hold each well against the data line's pull through the input device's gate. At 200 fF
* a read moved pwa - pwb by 13 to 18 mV before sae.
xcap_a pwa vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xcap_b pwb vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.ends well_bias
