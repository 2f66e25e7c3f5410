two_stage_comparator: offset at three common modes, for the mismatch samples

.param tck=250n tseg=7u step0=12m ratio=0.7 cacc=1n

* SUPPLIES
Vdda vdda 0 {vdd}
.param vddd_offset=0
Vddd vddd 0 {vdd+vddd_offset}

* CLOCK
Vckin ckin 0 pulse(0 {vdd} 125n 100p 100p 124.9n {tck})
Xckbuf ck ckin vddd 0 sg13g2_buf_1

* INPUT COMMON MODE
* Three search segments of 28 cycles at 0.5 V, 0.25 V and 0 V, the first 21 us of the comparator
* bench, whose search this deck repeats without the sequence and the noise copy.
Vcm cm 0 pwl(0 0.5 7.01u 0.5 7.02u 0.25 14.01u 0.25 14.02u 0)

* TRIP POINT SEARCH
* The differential input is held on acc and moved once per reset phase against the last decision.
* The step shrinks by ratio every cycle, so the first 24 cycles of a segment work as a successive
* approximation with redundancy and leave acc at the trip point.
Vwin win 0 pulse(0 1 260n 1n 1n 78n {tck})
Bsearch acc 0 I = {cacc*step0/79n} * pow({ratio}, (time - {tseg}*floor(time/{tseg}))/{tck})
+ * ((time - {tseg}*floor(time/{tseg})) < 6u) * (time < 21u) * v(win) * (v(outp) - v(outn))/{vdd}
Cacc acc 0 {cacc}
Racc acc 0 1T
* start off zero, or a symmetric circuit never leaves its balanced point
.ic v(acc)=0.1m

* OVERDRIVE STEPS
* Cycles 24 to 27 of each segment see -0.49, +0.49, -0.49, +0.49 mV about the trip point.
Vtest test 0 pwl(0 0
+ 6.01u 0 6.02u -0.49m 6.26u -0.49m 6.27u 0.49m 6.51u 0.49m 6.52u -0.49m 6.76u -0.49m 6.77u 0.49m 7.01u 0.49m 7.02u 0
+ 13.01u 0 13.02u -0.49m 13.26u -0.49m 13.27u 0.49m 13.51u 0.49m 13.52u -0.49m 13.76u -0.49m 13.77u 0.49m 14.01u 0.49m 14.02u 0
+ 20.01u 0 20.02u -0.49m 20.26u -0.49m 20.27u 0.49m 20.51u 0.49m 20.52u -0.49m 20.76u -0.49m 20.77u 0.49m 21.01u 0.49m 21.02u 0)

* CDAC SIDES
* Each side is a 2 pF plate driven through 1 kOhm, with its coupling capacitor on ground as in
* the search of the comparator bench.
Bp inps 0 V = v(cm) + (v(acc) + v(test))/2
Bn inns 0 V = v(cm) - (v(acc) + v(test))/2
Rconnp inps inp 1k
Rconnn inns inn 1k
XCp inp 0 cap_cmim w=36.5u l=36.5u
XCn inn 0 cap_cmim w=36.5u l=36.5u
XCcp 0 inp cap_cmim w=36.5u l=36.5u
XCcn 0 inn cap_cmim w=36.5u l=36.5u

* STEP PACING
* Gear damps an unstable mode once the time step is much longer than the regeneration time, and a
* latch close to its trip point then hangs at the balanced point. A 1 GHz sine current into a dummy
* node holds the step near 30 ps while CLK is high and the latch has not decided. A current keeps
* the node continuous where the window opens and closes, and a voltage source there stopped the run.
* It paces again while CLK is low and op/on are still precharging, because long steps there
* flipped the SR latch that holds the decision.
Bpace 0 pace I = ((v(ck) > {vdd/2}) * (abs(v(xcmp.op) - v(xcmp.on)) < {vdd/2})
+ + (v(ck) < {vdd/2}) * (abs(v(xcmp.op) - v(xcmp.on)) > {0.05*vdd})) * 1m * sin(2*pi*1G*time)
Cpace pace 0 1p
Rpace pace 0 1k

* DUT
Xcmp inp inn ck outp outn vdda 0 two_stage_comparator
Xloadp loadp outp vddd 0 sg13g2_buf_1
Xloadn loadn outn vddd 0 sg13g2_buf_1
Blcm lcm 0 V = min(v(xcmp.op), v(xcmp.on))
Bdec dec 0 V = v(outp) - v(outn)

.options method=gear reltol=1e-4

.control
set num_threads=1

* TRANSIENT
* The pacing bounds the step while a decision is pending. Elsewhere a 5 ns ceiling gave offsets
* within 5 uV of a 0.5 ns ceiling in two mismatch samples, in less time.
tran 0.1n 21u 0 5n
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(acc)
.endc

.end
