cdac_side array: D8 settling and top-plate capacitance of one side
.options method=gear reltol=1e-4

* SUPPLIES
Vddd vddd 0 {vdd}
Vsupref refsrc 0 {vref}
Rref refsrc vref 10

* STEPS
* D8 (units 0 to 15) switches first, every other group 200 ns later.
Vstep_d8 step_d8 0 pulse(0 {vdd} 400n 50p 50p 10u 20u)
Vstep_rest step_rest 0 pulse(0 {vdd} 600n 50p 50p 10u 20u)

* INTERFACE BUFFERS
Xbuf0 u0 step_d8 vddd 0 sg13g2_buf_1
Xbuf1 u1 step_d8 vddd 0 sg13g2_buf_1
Xbuf2 u2 step_d8 vddd 0 sg13g2_buf_1
Xbuf3 u3 step_d8 vddd 0 sg13g2_buf_1
Xbuf4 u4 step_d8 vddd 0 sg13g2_buf_1
Xbuf5 u5 step_d8 vddd 0 sg13g2_buf_1
Xbuf6 u6 step_d8 vddd 0 sg13g2_buf_1
Xbuf7 u7 step_d8 vddd 0 sg13g2_buf_1
Xbuf8 u8 step_d8 vddd 0 sg13g2_buf_1
Xbuf9 u9 step_d8 vddd 0 sg13g2_buf_1
Xbuf10 u10 step_d8 vddd 0 sg13g2_buf_1
Xbuf11 u11 step_d8 vddd 0 sg13g2_buf_1
Xbuf12 u12 step_d8 vddd 0 sg13g2_buf_1
Xbuf13 u13 step_d8 vddd 0 sg13g2_buf_1
Xbuf14 u14 step_d8 vddd 0 sg13g2_buf_1
Xbuf15 u15 step_d8 vddd 0 sg13g2_buf_1
Xbuf16 u16 step_rest vddd 0 sg13g2_buf_1
Xbuf17 u17 step_rest vddd 0 sg13g2_buf_1
Xbuf18 u18 step_rest vddd 0 sg13g2_buf_1
Xbuf19 u19 step_rest vddd 0 sg13g2_buf_1
Xbuf20 u20 step_rest vddd 0 sg13g2_buf_1
Xbuf21 u21 step_rest vddd 0 sg13g2_buf_1
Xbuf22 u22 step_rest vddd 0 sg13g2_buf_1
Xbuf23 u23 step_rest vddd 0 sg13g2_buf_1
Xbuf24 u24 step_rest vddd 0 sg13g2_buf_1
Xbuf25 u25 step_rest vddd 0 sg13g2_buf_1
Xbuf26 u26 step_rest vddd 0 sg13g2_buf_1
Xbuf27 u27 step_rest vddd 0 sg13g2_buf_1
Xbuf28 u28 step_rest vddd 0 sg13g2_buf_1
Xbuf29 u29 step_rest vddd 0 sg13g2_buf_1
Xbuf30 u30 step_rest vddd 0 sg13g2_buf_1
Xbufd3 d3 step_rest vddd 0 sg13g2_buf_1
Xbufd2 d2 step_rest vddd 0 sg13g2_buf_1
Xbufd1 d1 step_rest vddd 0 sg13g2_buf_1
Xbufd0 d0 step_rest vddd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xdut top u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ d3 d2 d1 d0 vref 0 cdac_side

* NEXT STAGE
Cload top 0 30f  $ stands in for comparator input and switch drain
* TOP floats from 0.5 V so that no switch leakage disturbs the charge readings.
.ic v(top)=0.5

* Iinj puts 110 fC on TOP (10 uA for 10 ns plus two 1 ns ramps) to read the total top-plate capacitance.
Iinj 0 top pulse(0 10u 250n 1n 1n 10n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top vref u0 vddd
tran 20p 800n 0 200p

* CHARGE READINGS
meas tran vtop_start find v(top) at=240n > /dev/null
meas tran vtop_charged find v(top) at=390n > /dev/null
meas tran vtop_all find v(top) at=790n > /dev/null
meas tran vref_idle find v(vref) at=390n > /dev/null
let ctop = 110e-15/(vtop_charged - vtop_start)
let cu = (vtop_charged - vtop_all)*ctop/(511*vref_idle)
let cu_ff = cu*1e15
let array_pf = 512*cu*1e12
let top_own_ff = (ctop - 512*cu)*1e15 - 30

* D8 SETTLING
wrdata d8.txt v(top) v(u0)

print cu_ff
print array_pf
print top_own_ff
.endc
.end
