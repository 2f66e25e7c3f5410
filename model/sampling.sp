clearshuffle_sar sampling network for the model: sampling instant and switch on resistance
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/clearshuffle_sar.spice"
* The held levels of a rising and a falling input differ by only about 15 mV, so the deck keeps
* the CDAC deck's reltol.
.options method=gear reltol=1e-4

* TIMING
* Ten tracks of 400 ns, 600 ns apart, two at each input level of 0, 0.25, 0.5, 0.75 and 1.0 V.
* For the last 40 ns before the switches open and 40 ns after, each source ramps by 1.5 mV/ns
* through its level, rising on P and falling on N in the first track of a level and the other
* way round in the second, so the two held levels of a plate differ only by the sampling
* instant. TRACK_B rises in 0.2 ns, as the logic drives it, and the ramps pass their levels at
* its midpoint. Earlier in each track the plates hold still, and 10 uA is put on both for
* 100 ns, which reads the switch resistance.
.param first=1.6u period=600n slope=1.5e6 inject=10u rsource=1k
.csparam first={first} period={period} slope={slope} inject={inject} rsource={rsource}

* SUPPLIES
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10

* TRACK AND INPUTS
Vtrack_b track_b 0 pwl(0 {vdd} 1600n {vdd} 1600.2n 0 2000n 0 2000.2n {vdd} 2200n {vdd}
+ 2200.2n 0 2600n 0 2600.2n {vdd} 2800n {vdd} 2800.2n 0 3200n 0 3200.2n {vdd} 3400n {vdd}
+ 3400.2n 0 3800n 0 3800.2n {vdd} 4000n {vdd} 4000.2n 0 4400n 0 4400.2n {vdd} 4600n {vdd}
+ 4600.2n 0 5000n 0 5000.2n {vdd} 5200n {vdd} 5200.2n 0 5600n 0 5600.2n {vdd} 5800n {vdd}
+ 5800.2n 0 6200n 0 6200.2n {vdd} 6400n {vdd} 6400.2n 0 6800n 0 6800.2n {vdd} 7000n {vdd}
+ 7000.2n 0 7400n 0 7400.2n {vdd})
Vsource_p source_p 0 pwl(0 0 1500n 0 1501n -0.06 1960.1n -0.06 2040.1n 0.06 2100n 0.06
+ 2101n 0.06 2560.1n 0.06 2640.1n -0.06 2700n -0.06 2701n 0.19 3160.1n 0.19 3240.1n 0.31
+ 3300n 0.31 3301n 0.31 3760.1n 0.31 3840.1n 0.19 3900n 0.19 3901n 0.44 4360.1n 0.44
+ 4440.1n 0.56 4500n 0.56 4501n 0.56 4960.1n 0.56 5040.1n 0.44 5100n 0.44 5101n 0.69
+ 5560.1n 0.69 5640.1n 0.81 5700n 0.81 5701n 0.81 6160.1n 0.81 6240.1n 0.69 6300n 0.69
+ 6301n 0.94 6760.1n 0.94 6840.1n 1.06 6900n 1.06 6901n 1.06 7360.1n 1.06 7440.1n 0.94)
Vsource_n source_n 0 pwl(0 0 1500n 0 1501n 0.06 1960.1n 0.06 2040.1n -0.06 2100n -0.06
+ 2101n -0.06 2560.1n -0.06 2640.1n 0.06 2700n 0.06 2701n 0.31 3160.1n 0.31 3240.1n 0.19
+ 3300n 0.19 3301n 0.19 3760.1n 0.19 3840.1n 0.31 3900n 0.31 3901n 0.56 4360.1n 0.56
+ 4440.1n 0.44 4500n 0.44 4501n 0.44 4960.1n 0.44 5040.1n 0.56 5100n 0.56 5101n 0.81
+ 5560.1n 0.81 5640.1n 0.69 5700n 0.69 5701n 0.69 6160.1n 0.69 6240.1n 0.81 6300n 0.81
+ 6301n 1.06 6760.1n 1.06 6840.1n 0.94 6900n 0.94 6901n 0.94 7360.1n 0.94 7440.1n 1.06)
Rsource_p source_p vinp {rsource}
Rsource_n source_n vinn {rsource}

* RESISTANCE CURRENT
* The sources reach the plates by their node names in xcore.
Iinject_p 0 xcore.top_p pulse(0 {inject} {first + 200n} 1n 1n 98n {period})
Iinject_n 0 xcore.top_n pulse(0 {inject} {first + 200n} 1n 1n 98n {period})

* CORE
* every bottom plate at VREF, comparator in reset
xcore vinp vinn vref vdda vddd 0 track_b 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd decision_p decision_n clearshuffle_sar

.control
set num_threads=1
save xcore.top_p xcore.top_n vinp vinn source_p source_n
tran 1n 7.6u 0 10n

* READINGS
* Every value is preset, so a failed measure cannot pass with an earlier reading. Each plate
* less its pin is read with the current off and on, and each held level 60 ns after the
* switches open, with the sources at the midpoint of TRACK_B's rise.
echo "reading setup $&slope $&inject $&rsource"
let k = 0
while k < 10
  let start = first + k*period
  let t = start + 190e-9
  let top_p = 0
  let top_n = 0
  let pin_p = 0
  let pin_n = 0
  meas tran top_p find v(xcore.top_p) at=$&t
  meas tran top_n find v(xcore.top_n) at=$&t
  meas tran pin_p find v(vinp) at=$&t
  meas tran pin_n find v(vinn) at=$&t
  let p_off = top_p - pin_p
  let n_off = top_n - pin_n
  let t = start + 290e-9
  let top_p = 0
  let top_n = 0
  let pin_p = 0
  let pin_n = 0
  meas tran top_p find v(xcore.top_p) at=$&t
  meas tran top_n find v(xcore.top_n) at=$&t
  meas tran pin_p find v(vinp) at=$&t
  meas tran pin_n find v(vinn) at=$&t
  let p_on = top_p - pin_p
  let n_on = top_n - pin_n
  echo "reading resistance $&k $&p_off $&n_off $&p_on $&n_on"
  let level_p = 0
  let level_n = 0
  let held_p = 0
  let held_n = 0
  let t = start + 400.1e-9
  meas tran level_p find v(source_p) at=$&t
  meas tran level_n find v(source_n) at=$&t
  let t = start + 460e-9
  meas tran held_p find v(xcore.top_p) at=$&t
  meas tran held_n find v(xcore.top_n) at=$&t
  echo "reading held $&k $&level_p $&level_n $&held_p $&held_n"
  let k = k + 1
end
rusage all
.endc

.end
