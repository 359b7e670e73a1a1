* Calibration level

.subckt cal_level cal level vdd vss

* divider, 50 mV below vdd at 1.8 V
* The top is one 7.3 um unit of res_high_po (8.2 kOhm with its ends) and the bottom 35 times
* that, so the level tracks vdd by the ratio over process and temperature. The divider draws
* about 6 uA, and only while cal is high.
xtop vdd level vss sky130_fd_pr__res_high_po w=0.35 l=7.3
xbottom level bottom vss sky130_fd_pr__res_high_po w=0.35 l=285
* enable, about 1 % of the bottom resistance, taken out of its length
xenable bottom cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reservoir, 2 pF
* Hold the level against the decision kicks of eight data lines. With 8 kOhm of source the
* level recovers with a time constant near 16 ns, within a cycle.
xhold level vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends cal_level
