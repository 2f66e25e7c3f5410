two_stage_comparator: offset, decision time, energy, noise estimate and SAR sequence

.param tck=250n tseg=7u step0=12m ratio=0.7 cacc=1n

* SUPPLIES
Vdda vdda 0 {vdd}
.param vddd_offset=0
Vddd vddd 0 {vdd+vddd_offset}

* CLOCK
Vckin ckin 0 pulse(0 {vdd} 125n 100p 100p 124.9n {tck})
Xckbuf ck ckin vddd 0 sg13g2_buf_1

* INPUT COMMON MODE
* Three search segments of 28 cycles at 0.5 V, 0.25 V and 0 V, then six sequence segments of
* 13 cycles at 0.5, 0.25, 0.125, 0.03, 0 and -0.004 V.
Vcm cm 0 pwl(0 0.5 7.01u 0.5 7.02u 0.25 14.01u 0.25 14.02u 0 21001n 0 21002n 0.5 24251n 0.5
+ 24252n 0.25 27501n 0.25 27502n 0.125 30751n 0.125 30752n 0.03 34001n 0.03 34002n 0 37251n 0
+ 37252n -0.004)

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

* TRIP POINT HOLD
* The sequence segments are centred on the trip point found at the nearest search common mode.
Vsh0 sh0 0 pwl(0 0 6.1u 0 6.11u 1 6.2u 1 6.21u 0)
Vsh1 sh1 0 pwl(0 0 13.1u 0 13.11u 1 13.2u 1 13.21u 0)
Bh0 0 h0 I = (v(acc) - v(h0))*v(sh0)
Bh1 0 h1 I = (v(acc) - v(h1))*v(sh1)
Ch0 h0 0 1n
Ch1 h1 0 1n
Rh0 h0 0 1T
Rh1 h1 0 1T
Bref ref 0 V = time < 21u ? v(acc) : time < 24.25u ? v(h0) : time < 27.5u ? v(h1)
+ : time < 30.75u ? (v(h1) + v(acc))/2 : v(acc)

* CDAC SIDES
* Each side is a floating 2 pF plate. It is driven through 1 kOhm during the search and in the first
* cycle of each sequence segment, and only takes charge steps through its coupling capacitor after.
Bp inps 0 V = v(cm) + (v(ref) + v(test))/2
Bn inns 0 V = v(cm) - (v(ref) + v(test))/2
Bconnp inps inp I = (v(inps) - v(inp))*v(conn)/1k
Bconnn inns inn I = (v(inns) - v(inn))*v(conn)/1k
XCp inp 0 cap_cmim w=36.5u l=36.5u
XCn inn 0 cap_cmim w=36.5u l=36.5u

* SAR SEQUENCE
* Large inputs alternate with small ones of the opposite sign, as in a conversion. Equal coupling and
* plate capacitors halve each step, so seqp carries the differential input itself.
Vconn conn 0 pwl(0 1 21260n 1 21261n 0 24260n 0 24261n 1 24510n 1 24511n 0 27510n 0 27511n 1
+ 27760n 1 27761n 0 30760n 0 30761n 1 31010n 1 31011n 0 34010n 0 34011n 1 34260n 1 34261n 0
+ 37260n 0 37261n 1 37510n 1 37511n 0)
Vseqp seqp 0 pwl(0 0 21280n 0m 21281n 50m 21530n 50m 21531n -2m 21780n -2m 21781n -50m
+ 22030n -50m 22031n 2m 22280n 2m 22281n 50m 22530n 50m 22531n -1m 22780n -1m 22781n -50m
+ 23030n -50m 23031n 1m 23280n 1m 23281n 50m 23530n 50m 23531n -0.5m 23780n -0.5m 23781n -50m
+ 24030n -50m 24031n 0.5m 24270n 0.5m 24271n 0 24530n 0m 24531n 50m 24780n 50m 24781n -2m
+ 25030n -2m 25031n -50m 25280n -50m 25281n 2m 25530n 2m 25531n 50m 25780n 50m 25781n -1m
+ 26030n -1m 26031n -50m 26280n -50m 26281n 1m 26530n 1m 26531n 50m 26780n 50m 26781n -0.5m
+ 27030n -0.5m 27031n -50m 27280n -50m 27281n 0.5m 27520n 0.5m 27521n 0 27780n 0m 27781n 50m
+ 28030n 50m 28031n -2m 28280n -2m 28281n -50m 28530n -50m 28531n 2m 28780n 2m 28781n 50m
+ 29030n 50m 29031n -1m 29280n -1m 29281n -50m 29530n -50m 29531n 1m 29780n 1m 29781n 50m
+ 30030n 50m 30031n -0.5m 30280n -0.5m 30281n -50m 30530n -50m 30531n 0.5m 30770n 0.5m 30771n 0
+ 31030n 0m 31031n 50m 31280n 50m 31281n -2m 31530n -2m 31531n -50m 31780n -50m 31781n 2m
+ 32030n 2m 32031n 50m 32280n 50m 32281n -1m 32530n -1m 32531n -50m 32780n -50m 32781n 1m
+ 33030n 1m 33031n 50m 33280n 50m 33281n -0.5m 33530n -0.5m 33531n -50m 33780n -50m 33781n 0.5m
+ 34020n 0.5m 34021n 0 34280n 0m 34281n 50m 34530n 50m 34531n -2m 34780n -2m 34781n -50m
+ 35030n -50m 35031n 2m 35280n 2m 35281n 50m 35530n 50m 35531n -1m 35780n -1m 35781n -50m
+ 36030n -50m 36031n 1m 36280n 1m 36281n 50m 36530n 50m 36531n -0.5m 36780n -0.5m 36781n -50m
+ 37030n -50m 37031n 0.5m 37270n 0.5m 37271n 0 37530n 0m 37531n 50m 37780n 50m 37781n -2m
+ 38030n -2m 38031n -50m 38280n -50m 38281n 2m 38530n 2m 38531n 50m 38780n 50m 38781n -1m
+ 39030n -1m 39031n -50m 39280n -50m 39281n 1m 39530n 1m 39531n 50m 39780n 50m 39781n -0.5m
+ 40030n -0.5m 40031n -50m 40280n -50m 40281n 0.5m 40520n 0.5m 40521n 0)
Bseqn seqn 0 V = -v(seqp)
XCcp seqp inp cap_cmim w=36.5u l=36.5u
XCcn seqn inn cap_cmim w=36.5u l=36.5u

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

* NOISE COPY
* A static copy with CLK between the two drivers' trip points, where the tail driver is already low
* and the reset driver still high. The stage 1 current then flows through the fp/fn reset switches,
* which stand in for the integrating capacitors, so this is the integration-phase bias of stage 1.
* An ideal source is needed to hold that level. The reset switches add noise that the real circuit
* does not have during integration, so the estimate errs high.
Vnzs vnzs 0 {vdd}
Vnzck cknz 0 {vdd/2}
Vnzcm nzcm 0 dc 0.5
Vnzp inpnz nzcm dc 0 ac 1
Xnz inpnz nzcm cknz outpnz outnnz vnzs 0 two_stage_comparator
Xloadpnz loadpnz outpnz vddd 0 sg13g2_buf_1
Xloadnnz loadnnz outnnz vddd 0 sg13g2_buf_1

* STAGE 2 NOISE COPY
* CLK high, and fp/fn held at the threshold of the latch's input devices, which leaves the latch
* at its balance point. Ideal sources on the copy's inner nodes are needed to hold that level.
Vnzck2 cknz2 0 {vdd}
Vnzcm2 nzcm2 0 dc 0.5
Xnz2 nzcm2 nzcm2 cknz2 outpnz2 outnnz2 vnzs 0 two_stage_comparator
Xloadpnz2 loadpnz2 outpnz2 vddd 0 sg13g2_buf_1
Xloadnnz2 loadnnz2 outnnz2 vddd 0 sg13g2_buf_1
Vnzf nzf 0 dc 0.3
Vnzfp xnz2.fp nzf dc 0 ac 1
Vnzfn xnz2.fn nzf dc 0

.options method=gear reltol=1e-4

.control
set num_threads=1

* TRANSIENT
* The pacing bounds the step while a decision is pending. Elsewhere a 5 ns ceiling gave the same
* decision time and energy and offsets within 5 uV of a 0.5 ns ceiling, in 40 % less time.
save all @n.xcmp.xmnp.nsg13_lv_nmos[vth] @n.xcmp.xmnn.nsg13_lv_nmos[vth]
tran 0.1n 40.5u 0 5n
let vth_p = @n.xcmp.xmnp.nsg13_lv_nmos[vth]
let vth_n = @n.xcmp.xmnn.nsg13_lv_nmos[vth]
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(ck) v(acc) v(inp) v(inn) v(xcmp.fp) v(xcmp.fn) vth_p vth_n v(lcm)
unset wr_vecnames
meas tran vsup find v(vdda) at=10n
let half = vsup/2

let decision = vector(3)
let energy = vector(3)
* Every measured vector is preset first, so a failed measure cannot pass on the previous
* segment's value.
let s = 0
while s < 3
  * cycle 25 decides +0.49 mV, cycle 26 decides -0.49 mV
  let dplus1 = 1
  let dplus2 = 1
  let dminus1 = 1
  let dminus2 = 1
  let tplus = s*7u + 25*250n + 100n
  let tminus = tplus + 250n
  meas tran dplus1 trig v(ck) val=$&half rise=1 td=$&tplus targ v(outp) val=$&half rise=1 td=$&tplus
  meas tran dplus2 trig v(ck) val=$&half rise=1 td=$&tplus targ v(outn) val=$&half fall=1 td=$&tplus
  meas tran dminus1 trig v(ck) val=$&half rise=1 td=$&tminus targ v(outn) val=$&half rise=1 td=$&tminus
  meas tran dminus2 trig v(ck) val=$&half rise=1 td=$&tminus targ v(outp) val=$&half fall=1 td=$&tminus
  let decision[s] = max(max(dplus1, dplus2), max(dminus1, dminus2))*1e9

  * energy over both cycles, so each holds one change of the SR latch
  let charge = 1
  let tfrom = s*7u + 25*250n
  let tto = tfrom + 500n
  meas tran charge integ i(vdda) from=$&tfrom to=$&tto
  let energy[s] = -charge*vsup/2*1e12
  let s = s + 1
end

let dworst = vecmax(decision)
let eworst = vecmax(energy)
echo "decision_ns = $&dworst"
echo "energy_pj = $&eworst"

* SAR SEQUENCE
* Six segments of 13 cycles from cycle 84, the first cycle of each only samples. compose reads a
* minus sign after a number as a subtraction, so negative values are bracketed.
compose pattern values 50 (-2) (-50) 2 50 (-1) (-50) 1 50 (-0.5) (-50) 0.5
let npattern = length(pattern)
let seqwrong = vector(6*npattern)*0
let j = 0
while j < 6
  let i = 0
  while i < npattern
    let tout = (85 + 13*j + i)*250n + 245n
    let vout = 0
    meas tran vout find v(dec) at=$&tout
    if vout*pattern[i]/abs(pattern[i]) < half
      let seqwrong[j*npattern + i] = 1
    end
    let i = i + 1
  end
  let j = j + 1
end

* every small input follows a large one of the opposite sign
let errors = 0
let smallest = 50
foreach level 2 1 0.5
  let wrong = 0
  let k = 0
  while k < 6*npattern
    if abs(pattern[k % npattern]) >= $level
      let wrong = wrong + seqwrong[k]
    end
    let k = k + 1
  end
  if $level = 2
    let errors = wrong
  end
  if wrong = 0
    let smallest = $level
  end
end
echo "sequence_errors = $&errors"
echo "sequence_min_mv = $&smallest"

* NOISE BIAS
* CLK at VDDA/2 left rst at 0.6 V at fs, 1.08 V and 0 C, and fp/fn near VDDA. The copy's CLK is
* set where the tail driver has fallen to a twentieth of the supply, and rst must still be high.
set vsupply = "$&vsup"
dc vnzck 0 $vsupply 2m
let tailon = 0.05*$vsupply
let ckbias = 0
meas dc ckbias when v(xnz.tailb)=$&tailon fall=1
let rsthigh = 0
meas dc rsthigh find v(xnz.rst) at=$&ckbias
let rstmin = 0.9*$vsupply
if rsthigh < rstmin
  echo "error: rst is $&rsthigh V where the tail turns on, so the noise copy has no integration bias"
  quit 1
end
let ckshare = ckbias/$vsupply
echo "noise_clk_share = $&ckshare"
alter vnzck dc=$&ckbias

* STAGE 1 SPECTRA
* input-referred density at fp/fn, one file for each common mode
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise1
wrdata noise_first_0v50.txt inoise_spectrum

alter vnzcm dc=0.25
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise3
wrdata noise_first_0v25.txt inoise_spectrum

alter vnzcm dc=0
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise5
wrdata noise_first_0v00.txt inoise_spectrum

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
if imbalance > 0.1*$vsupply
  echo "error: the stage 2 noise copy latched, op and on are $&imbalance V apart"
  quit 1
end
let balance = v(xnz2.op)
echo "stage 2 noise bias: fp/fn at $level V, op at $&balance V"

* STAGE 2 SPECTRUM
* input-referred density at the latch's inputs, the differential voltage on fp/fn
noise v(xnz2.op, xnz2.on) vnzfp dec 20 1k 100G
setplot previous
wrdata noise_second.txt inoise_spectrum
.endc

.end
