clearshuffle_sar top-plate network for the model: group capacitances and top-plate capacitance
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/clearshuffle_sar.spice"
* reltol 1e-3 would read the capacitances within 0.01 fF in half the time, but it moves the
* pedestal by up to 0.18 mV, against 8 uV between 1e-4 and 1e-5.
.options method=gear reltol=1e-4

* TIMING
* Both top plates first track 0, 0.25, 0.5, 0.75 and 1.0 V in turn for 200 ns each, and each
* held level is read 50 ns after the switches open. From the last level the groups switch to
* VSS one at a time on both sides together, in the order of a conversion (U0 to U30, then D3
* to D0), which walks both plates down to about 20 mV. A 40 ns slot holds each step. At about
* 1.0, 0.75, 0.5, 0.25 and 0 V three charge slots put 55 fC on P, then 55 fC on N, then take
* 55 fC off both.
.param walk=3.5u slot=40n
.csparam walk={walk} slot={slot}
.func group(k) {walk + (k + 3*(1 + (k >= 8) + (k >= 16) + (k >= 24)))*slot}
.func charge(i) {walk + (i < 4 ? 11*i : 47)*slot}

* SUPPLIES
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10

* INPUT AND TRACK
Vlevel level_source 0 pwl(0 0 1.8u 0 1.801u 0.25 2.2u 0.25 2.201u 0.5 2.6u 0.5 2.601u 0.75
+ 3.0u 0.75 3.001u 1.0)
Rsource_p level_source vinp 1k
Rsource_n level_source vinn 1k
Vtrack_b track_b 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 1.7u 0 1.701u {vdd} 1.9u {vdd} 1.901u 0 2.1u 0
+ 2.101u {vdd} 2.3u {vdd} 2.301u 0 2.5u 0 2.501u {vdd} 2.7u {vdd} 2.701u 0 2.9u 0 2.901u {vdd}
+ 3.1u {vdd} 3.101u 0 3.3u 0 3.301u {vdd})

* CHARGE STEPS
* 5 uA for 11 ns, ramps included. The sources reach the plates by their node names in xcore.
Icharge_p 0 xcore.top_p pwl(0 0
+ {charge(0)} 0 {charge(0) + 1n} 5u {charge(0) + 11n} 5u {charge(0) + 12n} 0
+ {charge(0) + 2*slot} 0 {charge(0) + 2*slot + 1n} -5u {charge(0) + 2*slot + 11n} -5u {charge(0) + 2*slot + 12n} 0
+ {charge(1)} 0 {charge(1) + 1n} 5u {charge(1) + 11n} 5u {charge(1) + 12n} 0
+ {charge(1) + 2*slot} 0 {charge(1) + 2*slot + 1n} -5u {charge(1) + 2*slot + 11n} -5u {charge(1) + 2*slot + 12n} 0
+ {charge(2)} 0 {charge(2) + 1n} 5u {charge(2) + 11n} 5u {charge(2) + 12n} 0
+ {charge(2) + 2*slot} 0 {charge(2) + 2*slot + 1n} -5u {charge(2) + 2*slot + 11n} -5u {charge(2) + 2*slot + 12n} 0
+ {charge(3)} 0 {charge(3) + 1n} 5u {charge(3) + 11n} 5u {charge(3) + 12n} 0
+ {charge(3) + 2*slot} 0 {charge(3) + 2*slot + 1n} -5u {charge(3) + 2*slot + 11n} -5u {charge(3) + 2*slot + 12n} 0
+ {charge(4)} 0 {charge(4) + 1n} 5u {charge(4) + 11n} 5u {charge(4) + 12n} 0
+ {charge(4) + 2*slot} 0 {charge(4) + 2*slot + 1n} -5u {charge(4) + 2*slot + 11n} -5u {charge(4) + 2*slot + 12n} 0)
Icharge_n 0 xcore.top_n pwl(0 0
+ {charge(0) + slot} 0 {charge(0) + slot + 1n} 5u {charge(0) + slot + 11n} 5u {charge(0) + slot + 12n} 0
+ {charge(0) + 2*slot} 0 {charge(0) + 2*slot + 1n} -5u {charge(0) + 2*slot + 11n} -5u {charge(0) + 2*slot + 12n} 0
+ {charge(1) + slot} 0 {charge(1) + slot + 1n} 5u {charge(1) + slot + 11n} 5u {charge(1) + slot + 12n} 0
+ {charge(1) + 2*slot} 0 {charge(1) + 2*slot + 1n} -5u {charge(1) + 2*slot + 11n} -5u {charge(1) + 2*slot + 12n} 0
+ {charge(2) + slot} 0 {charge(2) + slot + 1n} 5u {charge(2) + slot + 11n} 5u {charge(2) + slot + 12n} 0
+ {charge(2) + 2*slot} 0 {charge(2) + 2*slot + 1n} -5u {charge(2) + 2*slot + 11n} -5u {charge(2) + 2*slot + 12n} 0
+ {charge(3) + slot} 0 {charge(3) + slot + 1n} 5u {charge(3) + slot + 11n} 5u {charge(3) + slot + 12n} 0
+ {charge(3) + 2*slot} 0 {charge(3) + 2*slot + 1n} -5u {charge(3) + 2*slot + 11n} -5u {charge(3) + 2*slot + 12n} 0
+ {charge(4) + slot} 0 {charge(4) + slot + 1n} 5u {charge(4) + slot + 11n} 5u {charge(4) + slot + 12n} 0
+ {charge(4) + 2*slot} 0 {charge(4) + 2*slot + 1n} -5u {charge(4) + 2*slot + 11n} -5u {charge(4) + 2*slot + 12n} 0)

* GROUP STEPS
* each pin drives the same group on both sides
Vu0 u0 0 pwl(0 {vdd} {group(0)} {vdd} {group(0) + 1n} 0)
Vu1 u1 0 pwl(0 {vdd} {group(1)} {vdd} {group(1) + 1n} 0)
Vu2 u2 0 pwl(0 {vdd} {group(2)} {vdd} {group(2) + 1n} 0)
Vu3 u3 0 pwl(0 {vdd} {group(3)} {vdd} {group(3) + 1n} 0)
Vu4 u4 0 pwl(0 {vdd} {group(4)} {vdd} {group(4) + 1n} 0)
Vu5 u5 0 pwl(0 {vdd} {group(5)} {vdd} {group(5) + 1n} 0)
Vu6 u6 0 pwl(0 {vdd} {group(6)} {vdd} {group(6) + 1n} 0)
Vu7 u7 0 pwl(0 {vdd} {group(7)} {vdd} {group(7) + 1n} 0)
Vu8 u8 0 pwl(0 {vdd} {group(8)} {vdd} {group(8) + 1n} 0)
Vu9 u9 0 pwl(0 {vdd} {group(9)} {vdd} {group(9) + 1n} 0)
Vu10 u10 0 pwl(0 {vdd} {group(10)} {vdd} {group(10) + 1n} 0)
Vu11 u11 0 pwl(0 {vdd} {group(11)} {vdd} {group(11) + 1n} 0)
Vu12 u12 0 pwl(0 {vdd} {group(12)} {vdd} {group(12) + 1n} 0)
Vu13 u13 0 pwl(0 {vdd} {group(13)} {vdd} {group(13) + 1n} 0)
Vu14 u14 0 pwl(0 {vdd} {group(14)} {vdd} {group(14) + 1n} 0)
Vu15 u15 0 pwl(0 {vdd} {group(15)} {vdd} {group(15) + 1n} 0)
Vu16 u16 0 pwl(0 {vdd} {group(16)} {vdd} {group(16) + 1n} 0)
Vu17 u17 0 pwl(0 {vdd} {group(17)} {vdd} {group(17) + 1n} 0)
Vu18 u18 0 pwl(0 {vdd} {group(18)} {vdd} {group(18) + 1n} 0)
Vu19 u19 0 pwl(0 {vdd} {group(19)} {vdd} {group(19) + 1n} 0)
Vu20 u20 0 pwl(0 {vdd} {group(20)} {vdd} {group(20) + 1n} 0)
Vu21 u21 0 pwl(0 {vdd} {group(21)} {vdd} {group(21) + 1n} 0)
Vu22 u22 0 pwl(0 {vdd} {group(22)} {vdd} {group(22) + 1n} 0)
Vu23 u23 0 pwl(0 {vdd} {group(23)} {vdd} {group(23) + 1n} 0)
Vu24 u24 0 pwl(0 {vdd} {group(24)} {vdd} {group(24) + 1n} 0)
Vu25 u25 0 pwl(0 {vdd} {group(25)} {vdd} {group(25) + 1n} 0)
Vu26 u26 0 pwl(0 {vdd} {group(26)} {vdd} {group(26) + 1n} 0)
Vu27 u27 0 pwl(0 {vdd} {group(27)} {vdd} {group(27) + 1n} 0)
Vu28 u28 0 pwl(0 {vdd} {group(28)} {vdd} {group(28) + 1n} 0)
Vu29 u29 0 pwl(0 {vdd} {group(29)} {vdd} {group(29) + 1n} 0)
Vu30 u30 0 pwl(0 {vdd} {group(30)} {vdd} {group(30) + 1n} 0)
Vd3 d3 0 pwl(0 {vdd} {group(31)} {vdd} {group(31) + 1n} 0)
Vd2 d2 0 pwl(0 {vdd} {group(32)} {vdd} {group(32) + 1n} 0)
Vd1 d1 0 pwl(0 {vdd} {group(33)} {vdd} {group(33) + 1n} 0)
Vd0 d0 0 pwl(0 {vdd} {group(34)} {vdd} {group(34) + 1n} 0)

* CORE
* switches open after the track, comparator in reset
xcore vinp vinn vref vdda vddd 0 track_b 0
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ d3 d2 d1 d0 d3 d2 d1 d0 decision_p decision_n clearshuffle_sar

.control
set num_threads=1
save xcore.top_p xcore.top_n vref level_source
tran 1n 5.6u 0 10n

* READINGS
* Both plates are read 1 ns before the first step of a slot group and 39 ns after each step.
* Every value is preset, so a failed measure cannot pass with an earlier reading. The held
* level less the source level is the pedestal that the switch leaves as it opens.
let value = 0
meas tran value find v(vref) at=3.4u
echo "reading vref $&value"

let i = 0
while i < 5
  let t = 1.75u + i*400n
  let source = 0
  let p = 0
  let n = 0
  meas tran source find v(level_source) at=$&t
  meas tran p find v(xcore.top_p) at=$&t
  meas tran n find v(xcore.top_n) at=$&t
  let pedestal_p = p - source
  let pedestal_n = n - source
  echo "reading sample $&i $&source $&pedestal_p $&pedestal_n"
  let i = i + 1
end

let i = 0
while i < 5
  let position = 11*i
  if i = 4
    let position = 47
  end
  let t = walk + position*slot - 1n
  let p0 = 0
  let n0 = 0
  meas tran p0 find v(xcore.top_p) at=$&t
  meas tran n0 find v(xcore.top_n) at=$&t
  echo "reading level $&i $&p0 $&n0"
  let j = 1
  while j < 4
    let t = t + slot
    let p = p0
    let n = n0
    meas tran p find v(xcore.top_p) at=$&t
    meas tran n find v(xcore.top_n) at=$&t
    let dp = p - p0
    let dn = n - n0
    echo "reading charge $&i $&j $&dp $&dn"
    let j = j + 1
  end
  let i = i + 1
end

let k = 0
while k < 35
  let position = k + 3
  if k >= 8
    let position = position + 3
  end
  if k >= 16
    let position = position + 3
  end
  if k >= 24
    let position = position + 3
  end
  let t = walk + position*slot - 1n
  let p0 = 0
  let n0 = 0
  let p = 0
  let n = 0
  meas tran p0 find v(xcore.top_p) at=$&t
  meas tran n0 find v(xcore.top_n) at=$&t
  let t = t + slot
  meas tran p find v(xcore.top_p) at=$&t
  meas tran n find v(xcore.top_n) at=$&t
  let dp = p0 - p
  let dn = n0 - n
  echo "reading group $&k $&p0 $&n0 $&dp $&dn"
  let k = k + 1
end
rusage all
.endc

.end
