two_stage_comparator alone: decision time for a 0.25 LSB input on the drawn comparator
.options method=gear reltol=1e-4

.param tck=250n

* SUPPLIES
Vdda vdda 0 {vdd}
.param vddd_offset=0
Vddd vddd 0 {vdd+vddd_offset}

* CLOCK
* CLK is high in the second half of every cycle, as in a conversion.
Vckin ckin 0 pulse(0 {vdd} 125n 100p 100p 124.9n {tck})
Xckbuf ck ckin vddd 0 sg13g2_buf_1

* TRIP POINT SEARCH
* Two segments of 16 cycles, at 0.5 V and then 0 V common mode. In the first 12 cycles the
* differential input held on acc moves against each decision by a step that shrinks by ratio
* a cycle, which leaves acc at the trip point. The last four cycles decide -, +, -, + a
* quarter LSB about it, and each sign change of the SR latch is timed.
.param tseg=4u step0=8m ratio=0.7 cacc=1n lsb4=0.49m
Vcm cm 0 pwl(0 0.5 4.01u 0.5 4.02u 0)
Vwin win 0 pulse(0 1 260n 1n 1n 78n {tck})
Bsearch acc 0 I = {cacc*step0/79n} * pow({ratio}, (time - {tseg}*floor(time/{tseg}))/{tck})
+ * ((time - {tseg}*floor(time/{tseg})) < 3u) * v(win) * (v(outp) - v(outn))/{vdd}
Cacc acc 0 {cacc}
Racc acc 0 1T
.ic v(acc)=0.1m
Vtest test 0 pwl(0 0 3.01u 0 3.02u {-lsb4} 3.26u {-lsb4} 3.27u {lsb4} 3.51u {lsb4} 3.52u {-lsb4}
+ 3.76u {-lsb4} 3.77u {lsb4} 4.01u {lsb4} 4.02u 0 7.01u 0 7.02u {-lsb4} 7.26u {-lsb4} 7.27u {lsb4}
+ 7.51u {lsb4} 7.52u {-lsb4} 7.76u {-lsb4} 7.77u {lsb4})
Bp inp 0 V = v(cm) + (v(acc) + v(test))/2
Bn inn 0 V = v(cm) - (v(acc) + v(test))/2

* STEP PACING
* A 1 GHz current into a dummy node holds the step near 30 ps while CLK is high and the latch
* is undecided, because a long gear step can resolve the latch against its input.
Bpace 0 pace I = (v(ck) > {vdd/2}) * (abs(v(xcmp.op) - v(xcmp.on)) < {vdd/2}) * 1m * sin(2*pi*1G*time)
Cpace pace 0 1p
Rpace pace 0 1k

* DEVICE UNDER TEST
Xcmp inp inn ck outp outn vdda 0 two_stage_comparator
Xloadp loadp outp vddd 0 sg13g2_buf_1
Xloadn loadn outn vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck outp outn vdda i(vdda) acc xcmp.op xcmp.on
tran 0.1n 8u 0 2n
wrdata comparator_alone.txt v(ck) v(outp) v(outn) v(vdda) i(vdda) v(acc)
.endc
.end
