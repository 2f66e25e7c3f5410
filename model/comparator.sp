two_stage_comparator for the model: trip point and integration time at 0.5, 0.25 and 0 V common mode
.include "@HEADER@"
.include "@NETLIST@"

.param tck=250n step0=12m ratio=0.6 cacc=1n cycles=14 tseg={cycles*tck}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* CLOCK
Vckin ckin 0 pulse(0 {vdd} 125n 100p 100p 124.9n {tck})
Xckbuf ck ckin vddd 0 sg13g2_buf_1

* INPUT COMMON MODE
* three segments of 14 cycles at 0.5, 0.25 and 0 V
Vcm cm 0 pwl(0 0.5 {tseg + 10n} 0.5 {tseg + 20n} 0.25 {2*tseg + 10n} 0.25 {2*tseg + 20n} 0)

* TRIP POINT SEARCH
* The differential input is held on acc and moved once per reset phase against the last
* decision. The step shrinks by ratio every cycle and starts again in each segment, so each
* segment is a successive approximation with redundancy that ends on the trip point.
Vwin win 0 pulse(0 1 260n 1n 1n 78n {tck})
Bsearch acc 0 I = {cacc*step0/79n} * pow({ratio}, (time - {tseg}*floor(time/{tseg}))/{tck})
+ * (time < {3*tseg}) * v(win) * (v(outp) - v(outn))/{vdd}
Cacc acc 0 {cacc}
Racc acc 0 1T
* start off zero, or a symmetric circuit never leaves its balanced point
.ic v(acc)=0.1m

* INPUTS
* 1 kOhm into a 2 pF plate on each side, as the CDAC loads the comparator
Bp inps 0 V = v(cm) + v(acc)/2
Bn inns 0 V = v(cm) - v(acc)/2
Rp inps inp 1k
Rn inns inn 1k
XCp inp 0 cap_cmim w=36.5u l=36.5u
XCn inn 0 cap_cmim w=36.5u l=36.5u

* STEP PACING
* A latch close to its trip point hangs at the balanced point once gear steps grow much longer
* than the regeneration time. A 1 GHz sine current into a node of its own holds the step near
* 30 ps while CLK is high and the latch has not decided.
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

.options method=gear reltol=1e-4

.control
set num_threads=1
save acc ck lcm vdda
* A 5 ns ceiling stopped mismatch sample 3 at tt with "timestep too small" at the clock buffer.
tran 0.1n 10.5u 0 1n

* TRIP POINTS AND INTEGRATION TIMES
* Each segment's trip point is read after its last step, and its integration time in its
* last cycle, CLK rise to the first stage 2 output falling by a quarter supply. A failed
* measure keeps its preset of 1, which the parser rejects.
meas tran vsup find v(vdda) at=10n
let half = vsup/2
let threequarter = 0.75*vsup
let segment = 0
while segment < 3
  let tread = (segment + 1)*3.5u - 100n
  let tlast = segment*3.5u + 13*250n + 100n
  let trip = 1
  meas tran trip find v(acc) at=$&tread
  echo "reading trip $&segment $&trip"
  let tint = 1
  meas tran tint trig v(ck) val=$&half rise=1 td=$&tlast targ v(lcm) val=$&threequarter fall=1 td=$&tlast
  echo "reading tint $&segment $&tint"
  let segment = segment + 1
end
.endc

.end
