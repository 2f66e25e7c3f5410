two_stage_comparator for the model: noise densities of both stages and the first stage gain at the decision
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
* The first 10 cycles of each segment search the trip point as the model's comparator deck
* does, and the last four see -0.49, +0.49, -0.49 and +0.49 mV about it.
Vwin win 0 pulse(0 1 260n 1n 1n 78n {tck})
Bsearch acc 0 I = {cacc*step0/79n} * pow({ratio}, (time - {tseg}*floor(time/{tseg}))/{tck})
+ * ((time - {tseg}*floor(time/{tseg})) < {10*tck}) * v(win) * (v(outp) - v(outn))/{vdd}
Cacc acc 0 {cacc}
Racc acc 0 1T
* start off zero, or a symmetric circuit never leaves its balanced point
.ic v(acc)=0.1m
Vtest test 0 pwl(0 0
+ 2.51u 0 2.52u -0.49m 2.76u -0.49m 2.77u 0.49m 3.01u 0.49m 3.02u -0.49m 3.26u -0.49m 3.27u 0.49m 3.51u 0.49m 3.52u 0
+ 6.01u 0 6.02u -0.49m 6.26u -0.49m 6.27u 0.49m 6.51u 0.49m 6.52u -0.49m 6.76u -0.49m 6.77u 0.49m 7.01u 0.49m 7.02u 0
+ 9.51u 0 9.52u -0.49m 9.76u -0.49m 9.77u 0.49m 10.01u 0.49m 10.02u -0.49m 10.26u -0.49m 10.27u 0.49m 10.51u 0.49m 10.52u 0)

* INPUTS
* 1 kOhm into a 2 pF plate on each side, as the CDAC loads the comparator
Bp inps 0 V = v(cm) + (v(acc) + v(test))/2
Bn inns 0 V = v(cm) - (v(acc) + v(test))/2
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

* STAGE 1 NOISE COPY
* A static copy with CLK between the two drivers' trip points, where the tail driver is low and
* the reset driver still high, which is the integration-phase bias of stage 1. The reset
* switches add noise that the real circuit does not have while it integrates, so the estimate
* errs high. An ideal source holds that level.
Vnzck cknz 0 {vdd/2}
Vnzcm nzcm 0 dc 0.5
Vnzp inpnz nzcm dc 0 ac 1
Xnz inpnz nzcm cknz outpnz outnnz vdda 0 two_stage_comparator
Xloadpnz loadpnz outpnz vddd 0 sg13g2_buf_1
Xloadnnz loadnnz outnnz vddd 0 sg13g2_buf_1

* STAGE 2 NOISE COPY
* CLK high, and fp/fn held at the threshold of the latch's input devices, which leaves the latch
* at its balance point. Ideal sources on the copy's inner nodes are needed to hold that level.
Vnzck2 cknz2 0 {vdd}
Vnzcm2 nzcm2 0 dc 0.5
Xnz2 nzcm2 nzcm2 cknz2 outpnz2 outnnz2 vdda 0 two_stage_comparator
Xloadpnz2 loadpnz2 outpnz2 vddd 0 sg13g2_buf_1
Xloadnnz2 loadnnz2 outnnz2 vddd 0 sg13g2_buf_1
Vnzf nzf 0 dc 0.3
Vnzfp xnz2.fp nzf dc 0 ac 1
Vnzfn xnz2.fn nzf dc 0

.csparam supply={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1

let vsupply = supply
echo "reading supply $&vsupply"

* STAGE 1 BIAS
dc vnzck 0 $&vsupply 2m
let tailon = 0.05*vsupply
let ckbias = 0
meas dc ckbias when v(xnz.tailb)=$&tailon fall=1
let rsthigh = 0
meas dc rsthigh find v(xnz.rst) at=$&ckbias
let rstmin = 0.9*vsupply
if rsthigh < rstmin
  echo "error: rst is $&rsthigh V where the tail turns on, so the noise copy has no integration bias"
  quit 1
end
alter vnzck dc=$&ckbias
echo "reading noise_bias $&ckbias"

* STAGE 1 SPECTRA
* The input-referred density at each common mode goes to a file of its own.
alter vnzcm dc=0.5
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise1
wrdata noise_0v50.txt inoise_spectrum
alter vnzcm dc=0.25
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise3
wrdata noise_0v25.txt inoise_spectrum
alter vnzcm dc=0
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise5
wrdata noise_0v00.txt inoise_spectrum

* STAGE 2 BIAS
* fp/fn follow the input devices' threshold, which moves a little with their drain voltage.
* Each op opens a plot of its own, so the level is carried in a variable.
set level = 0.3
repeat 3
  alter vnzf dc=$level
  op
  let threshold = (@n.xnz2.xmnp.nsg13_lv_nmos[vth] + @n.xnz2.xmnn.nsg13_lv_nmos[vth])/2
  set level = "$&threshold"
end
alter vnzf dc=$level
op
* Mismatch moves the balance point by some 10 mV, while a latched copy sits a supply apart.
let imbalance = abs(v(xnz2.op) - v(xnz2.on))
if imbalance > 0.1*vsupply
  echo "error: the stage 2 noise copy latched, op and on are $&imbalance V apart"
  quit 1
end

* STAGE 2 SPECTRUM
* input-referred density at the latch's inputs, the differential voltage on fp/fn
noise v(xnz2.op, xnz2.on) vnzfp dec 20 1k 100G
setplot previous
wrdata noise_second.txt inoise_spectrum

* GAIN AT THE DECISION
* The transient runs last, since its save list holds for every analysis after it. A 5 ns ceiling
* stopped mismatch sample 3 at tt with "timestep too small" at the clock buffer.
save ck acc inp inn lcm outp outn xcmp.fp xcmp.fn xcmp.op xcmp.on
+ @n.xcmp.xmnp.nsg13_lv_nmos[vth] @n.xcmp.xmnn.nsg13_lv_nmos[vth]
tran 0.1n 10.5u 0 1n
let vth_p = @n.xcmp.xmnp.nsg13_lv_nmos[vth]
let vth_n = @n.xcmp.xmnn.nsg13_lv_nmos[vth]
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt v(ck) v(acc) v(inp) v(inn) v(xcmp.fp) v(xcmp.fn) vth_p vth_n v(lcm)
.endc

.end
