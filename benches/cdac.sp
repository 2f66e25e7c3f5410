cdac_side block bench
.options method=gear reltol=1e-4

* SUPPLIES
Vddd vddd 0 {vdd}
Vsupref refsrc 0 {vref}
Rref refsrc vref 10

* CONVERSION STEPS
Vstep8 step8 0 pulse(0 {vdd} 400n 50p 50p 10u 20u)
Vstep7 step7 0 pulse(0 {vdd} 600n 50p 50p 10u 20u)
Vstep6 step6 0 pulse(0 {vdd} 700n 50p 50p 10u 20u)
Vstep5 step5 0 pulse(0 {vdd} 800n 50p 50p 10u 20u)
Vstep4 step4 0 pulse(0 {vdd} 900n 50p 50p 10u 20u)
Vstep3 step3 0 pulse(0 {vdd} 1000n 50p 50p 10u 20u)
Vstep2 step2 0 pulse(0 {vdd} 1100n 50p 50p 10u 20u)
Vstep1 step1 0 pulse(0 {vdd} 1200n 50p 50p 10u 20u)
Vstep0 step0 0 pulse(0 {vdd} 1300n 50p 50p 10u 20u)

* INPUT BUFFERS
Xbuf0 u0 step8 vddd 0 sg13g2_buf_1
Xbuf1 u1 step8 vddd 0 sg13g2_buf_1
Xbuf2 u2 step8 vddd 0 sg13g2_buf_1
Xbuf3 u3 step8 vddd 0 sg13g2_buf_1
Xbuf4 u4 step8 vddd 0 sg13g2_buf_1
Xbuf5 u5 step8 vddd 0 sg13g2_buf_1
Xbuf6 u6 step8 vddd 0 sg13g2_buf_1
Xbuf7 u7 step8 vddd 0 sg13g2_buf_1
Xbuf8 u8 step8 vddd 0 sg13g2_buf_1
Xbuf9 u9 step8 vddd 0 sg13g2_buf_1
Xbuf10 u10 step8 vddd 0 sg13g2_buf_1
Xbuf11 u11 step8 vddd 0 sg13g2_buf_1
Xbuf12 u12 step8 vddd 0 sg13g2_buf_1
Xbuf13 u13 step8 vddd 0 sg13g2_buf_1
Xbuf14 u14 step8 vddd 0 sg13g2_buf_1
Xbuf15 u15 step8 vddd 0 sg13g2_buf_1
Xbuf16 u16 step7 vddd 0 sg13g2_buf_1
Xbuf17 u17 step7 vddd 0 sg13g2_buf_1
Xbuf18 u18 step7 vddd 0 sg13g2_buf_1
Xbuf19 u19 step7 vddd 0 sg13g2_buf_1
Xbuf20 u20 step7 vddd 0 sg13g2_buf_1
Xbuf21 u21 step7 vddd 0 sg13g2_buf_1
Xbuf22 u22 step7 vddd 0 sg13g2_buf_1
Xbuf23 u23 step7 vddd 0 sg13g2_buf_1
Xbuf24 u24 step6 vddd 0 sg13g2_buf_1
Xbuf25 u25 step6 vddd 0 sg13g2_buf_1
Xbuf26 u26 step6 vddd 0 sg13g2_buf_1
Xbuf27 u27 step6 vddd 0 sg13g2_buf_1
Xbuf28 u28 step5 vddd 0 sg13g2_buf_1
Xbuf29 u29 step5 vddd 0 sg13g2_buf_1
Xbuf30 u30 step4 vddd 0 sg13g2_buf_1
Xbufd3 d3 step3 vddd 0 sg13g2_buf_1
Xbufd2 d2 step2 vddd 0 sg13g2_buf_1
Xbufd1 d1 step1 vddd 0 sg13g2_buf_1
Xbufd0 d0 step0 vddd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xdut top u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ d3 d2 d1 d0 vref 0 cdac_side

* TOP PLATE
Cload top 0 30f  $ stands in for comparator input and switch drain
* TOP starts at 0.5 V from .ic and then floats, so no switch junction or leakage
* disturbs the charge readings. The final state drives it near -0.42 V, which only
* ideal parts see here.
.ic v(top)=0.5

* Iinj puts 110 fC on TOP (10 uA for 10 ns plus two 1 ns ramps) to read the total top-plate capacitance.
Iinj 0 top pulse(0 10u 250n 1n 1n 10n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top vref u0 vddd vsupref#branch
tran 20p 1800n 0 200p

* Measures go to /dev/null so that only the figures at the end are printed.

* LEAKAGE
meas tran iref_low avg i(vsupref) from=20n to=220n > /dev/null
meas tran iref_high avg i(vsupref) from=1450n to=1750n > /dev/null
let leak_low_na = -iref_low*1e9
let leak_high_na = -iref_high*1e9
let leak_na = (leak_low_na ge leak_high_na)*leak_low_na + (leak_low_na lt leak_high_na)*leak_high_na

* CHARGE READINGS
meas tran vtop_start find v(top) at=240n > /dev/null
meas tran vtop_charged find v(top) at=390n > /dev/null
meas tran vtop_all find v(top) at=1390n > /dev/null
meas tran vref_idle find v(vref) at=390n > /dev/null
let ctop = 110e-15/(vtop_charged - vtop_start)
let cu = (vtop_charged - vtop_all)*ctop/(511*vref_idle)
let cu_ff = cu*1e15
let array_pf = 512*cu*1e12
let top_parasitic_ff = (ctop - 512*cu)*1e15
let top_own_ff = top_parasitic_ff - 30

* D8 SETTLING
wrdata d8.txt v(top) v(u0)

print cu_ff
print array_pf
print top_parasitic_ff
print top_own_ff
print leak_low_na
print leak_high_na
print leak_na
.endc
.end
