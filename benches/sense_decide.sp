* sense_columns decision of a 10 mV input through the data lines

.param vcm = {vdd - 0.05}
.param half = 0.005
.param rsource = 5k
.param cline = 70f

vvdd vdd 0 {vdd}
vvss vss 0 0

* sense enable at 50 MHz, high from 8 ns to 16 ns of each cycle
vsae sae 0 pulse(0 {vdd} 8n 0.1n 0.1n 7.9n 20n)

* differential sources, sign flipped every cycle: + - + on amplifiers 0 and 2, - + - on 1 and 3
vsign_p sign_p 0 pwl(0 1 20n 1 20.5n -1 40n -1 40.5n 1)
vsign_n sign_n 0 pwl(0 -1 20n -1 20.5n 1 40n 1 40.5n -1)
bp0 drive_p0 0 v = {vcm} + {half} * v(sign_p)
bn0 drive_n0 0 v = {vcm} - {half} * v(sign_p)
bp1 drive_p1 0 v = {vcm} + {half} * v(sign_n)
bn1 drive_n1 0 v = {vcm} - {half} * v(sign_n)
bp2 drive_p2 0 v = {vcm} + {half} * v(sign_p)
bn2 drive_n2 0 v = {vcm} - {half} * v(sign_p)
bp3 drive_p3 0 v = {vcm} + {half} * v(sign_n)
bn3 drive_n3 0 v = {vcm} - {half} * v(sign_n)

* data lines: column mux resistance and line capacitance on each input
rp0 drive_p0 inp0 {rsource}
rn0 drive_n0 inn0 {rsource}
rp1 drive_p1 inp1 {rsource}
rn1 drive_n1 inn1 {rsource}
rp2 drive_p2 inp2 {rsource}
rn2 drive_n2 inn2 {rsource}
rp3 drive_p3 inp3 {rsource}
rn3 drive_n3 inn3 {rsource}
cp0 inp0 0 {cline}
cn0 inn0 0 {cline}
cp1 inp1 0 {cline}
cn1 inn1 0 {cline}
cp2 inp2 0 {cline}
cn2 inn2 0 {cline}
cp3 inp3 0 {cline}
cn3 inn3 0 {cline}

* wells on the 33 kOhm feeds of the well bias, trim code 0
rwa0 pwa0 0 33k
rwb0 pwb0 0 33k
rwa1 pwa1 0 33k
rwb1 pwb1 0 33k
rwa2 pwa2 0 33k
rwb2 pwb2 0 33k
rwa3 pwa3 0 33k
rwb3 pwb3 0 33k

xdut inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 sae pwa0 pwa1 pwa2 pwa3 pwb0 pwb1 pwb2 pwb3
+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss sense_columns

* output latch inputs as loads
cout0 out0 0 3f
cout1 out1 0 3f
cout2 out2 0 3f
cout3 out3 0 3f
coutb0 outb0 0 3f
coutb1 outb1 0 3f
coutb2 outb2 0 3f
coutb3 outb3 0 3f

* output split, the magnitude of out - outb
bsplit0 split0 0 v = abs(v(out0) - v(outb0))
bsplit1 split1 0 v = abs(v(out1) - v(outb1))
bsplit2 split2 0 v = abs(v(out2) - v(outb2))
bsplit3 split3 0 v = abs(v(out3) - v(outb3))

.option method=gear
.save v(sae) v(out0) v(out1) v(out2) v(out3) v(outb0) v(outb1) v(outb2) v(outb3)
+ v(split0) v(split1) v(split2) v(split3)
.tran 0.01n 60n

* decide time, 50 % of sae to an output split of half the supply, in each of the three cycles
.meas tran decide0_a trig v(sae) val={vdd/2} rise=1 targ v(split0) val={vdd/2} td=8n rise=1
.meas tran decide1_a trig v(sae) val={vdd/2} rise=1 targ v(split1) val={vdd/2} td=8n rise=1
.meas tran decide2_a trig v(sae) val={vdd/2} rise=1 targ v(split2) val={vdd/2} td=8n rise=1
.meas tran decide3_a trig v(sae) val={vdd/2} rise=1 targ v(split3) val={vdd/2} td=8n rise=1
.meas tran decide0_b trig v(sae) val={vdd/2} rise=2 targ v(split0) val={vdd/2} td=28n rise=1
.meas tran decide1_b trig v(sae) val={vdd/2} rise=2 targ v(split1) val={vdd/2} td=28n rise=1
.meas tran decide2_b trig v(sae) val={vdd/2} rise=2 targ v(split2) val={vdd/2} td=28n rise=1
.meas tran decide3_b trig v(sae) val={vdd/2} rise=2 targ v(split3) val={vdd/2} td=28n rise=1
.meas tran decide0_c trig v(sae) val={vdd/2} rise=3 targ v(split0) val={vdd/2} td=48n rise=1
.meas tran decide1_c trig v(sae) val={vdd/2} rise=3 targ v(split1) val={vdd/2} td=48n rise=1
.meas tran decide2_c trig v(sae) val={vdd/2} rise=3 targ v(split2) val={vdd/2} td=48n rise=1
.meas tran decide3_c trig v(sae) val={vdd/2} rise=3 targ v(split3) val={vdd/2} td=48n rise=1
.meas tran decide_ns param='1e9 * max(max(max(max(decide0_a, decide1_a), max(decide2_a, decide3_a)), max(max(decide0_b, decide1_b), max(decide2_b, decide3_b))), max(max(decide0_c, decide1_c), max(decide2_c, decide3_c)))'

* out - outb just before sae falls, which must carry the sign of inp - inn
.meas tran held0_a find par('v(out0) - v(outb0)') at=15.5n
.meas tran held1_a find par('v(out1) - v(outb1)') at=15.5n
.meas tran held2_a find par('v(out2) - v(outb2)') at=15.5n
.meas tran held3_a find par('v(out3) - v(outb3)') at=15.5n
.meas tran held0_b find par('v(out0) - v(outb0)') at=35.5n
.meas tran held1_b find par('v(out1) - v(outb1)') at=35.5n
.meas tran held2_b find par('v(out2) - v(outb2)') at=35.5n
.meas tran held3_b find par('v(out3) - v(outb3)') at=35.5n
.meas tran held0_c find par('v(out0) - v(outb0)') at=55.5n
.meas tran held1_c find par('v(out1) - v(outb1)') at=55.5n
.meas tran held2_c find par('v(out2) - v(outb2)') at=55.5n
.meas tran held3_c find par('v(out3) - v(outb3)') at=55.5n

* A decision counts as wrong unless its outputs stand at least half the supply apart the right way.
.meas tran errors param='(held0_a > vdd/2 ? 0 : 1) + (held1_a < -vdd/2 ? 0 : 1) + (held2_a > vdd/2 ? 0 : 1) + (held3_a < -vdd/2 ? 0 : 1)
+ + (held0_b < -vdd/2 ? 0 : 1) + (held1_b > vdd/2 ? 0 : 1) + (held2_b < -vdd/2 ? 0 : 1) + (held3_b > vdd/2 ? 0 : 1)
+ + (held0_c > vdd/2 ? 0 : 1) + (held1_c < -vdd/2 ? 0 : 1) + (held2_c > vdd/2 ? 0 : 1) + (held3_c < -vdd/2 ? 0 : 1)'

.end
