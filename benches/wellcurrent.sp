* P-well current at full trim code

.include benches/sense_slice.spice

vdd vdd 0 {vdd}
vss vss 0 0
vtrim_en trim_en 0 {vdd}
vtm tm 0 {vdd}

* tester pins at the read common mode with the 100 mV design differential
vtest_p source_p 0 {vdd}
vtest_n source_n 0 {vdd - 0.1}
rtest_p source_p ta_p 50
rtest_n source_n ta_n 50
cpin_p ta_p 0 1p
cpin_n ta_n 0 1p

* sense enable at 50 MHz, high from 1.5 ns to 10 ns of each cycle
vsae sae_in 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 8.3n 20n)

* full code, sign 1 on amplifiers 0 and 2 (pwa biased), sign 0 on 1 and 3 (pwb biased)
vhigh high 0 {vdd}
xslice ta_p ta_n tm sae_in trim_en
+ high high high high  high high high 0  high high high high  high high high 0
+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss sense_slice

.options reltol=1e-4
* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which the slice's idle devices do between decisions (design notes, Benches too slow for
* the CI budget)
.option bypass=1
.control
tran 0.1n 1000n
meas tran average0 avg i(v.xslice.vwell_a0) from=500n to=1000n
meas tran average1 avg i(v.xslice.vwell_b1) from=500n to=1000n
meas tran average2 avg i(v.xslice.vwell_a2) from=500n to=1000n
meas tran average3 avg i(v.xslice.vwell_b3) from=500n to=1000n
* Print the magnitude, because a well current near zero can average out to either sign.
let current0 = 1e6 * abs(average0)
let current1 = 1e6 * abs(average1)
let current2 = 1e6 * abs(average2)
let current3 = 1e6 * abs(average3)
echo "well_ua = $&current0"
echo "well_ua = $&current1"
echo "well_ua = $&current2"
echo "well_ua = $&current3"
.endc
.end
