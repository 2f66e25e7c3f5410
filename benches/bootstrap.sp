bootstrap_switch: on resistance, off leakage, terminal stress and energy
.options method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 pwl(0 0 0.5u {vdd})
vaux vaux 0 pwl(0 0 0.5u {vdd})
.param vddd_offset=0
vddd vddd 0 pwl(0 0 0.5u {vdd+vddd_offset})

* TRACK PHASE
* one frame every 4 us, tracking for the first 1 us
vtrk track_in 0 pulse(0 {vdd} 1u 0.2n 0.2n 999.8n 4u)
xbuf track track_in vddd 0 sg13g2_buf_1

* SWITCH UNDER TEST
* The input steps to 1.05 V late in the first hold, so the second track starts from a 0 V top plate.
vsig sig 0 pwl(0 0 4.5u 0 4.51u 1.05)
rsig sig vin 1k
xdut vin vout track vdda 0 bootstrap_switch
xload1 vout 0 cap_cmim w=18.7u l=18.7u
xload2 vout 0 cap_cmim w=18.7u l=18.7u
xload3 vout 0 cap_cmim w=18.7u l=18.7u
xload4 vout 0 cap_cmim w=18.7u l=18.7u

* LEAKAGE COPIES
* The outputs are held by sources, and their current is averaged late in the last hold.
vlkin1 lkin1 0 1.0
rlk1 lkin1 lki1 1k
xlk1 lki1 lko1 track vaux 0 bootstrap_switch
vlk1 lko1 0 0
vlkin2 lkin2 0 0
rlk2 lkin2 lki2 1k
xlk2 lki2 lko2 track vaux 0 bootstrap_switch
vlk2 lko2 0 1.0

* ON-RESISTANCE COPIES
* Each top plate is pulled by 1 uA late in the last track, and ron is its shift divided by 1 uA.
vron0 ri0 0 0
vron1 ri1 0 0.25
vron2 ri2 0 0.5
vron3 ri3 0 0.75
vron4 ri4 0 1.0
xron0 ri0 ro0 track vaux 0 bootstrap_switch
xron1 ri1 ro1 track vaux 0 bootstrap_switch
xron2 ri2 ro2 track vaux 0 bootstrap_switch
xron3 ri3 ro3 track vaux 0 bootstrap_switch
xron4 ri4 ro4 track vaux 0 bootstrap_switch
xcron0 ro0 0 cap_cmim w=18.7u l=18.7u
xcron1 ro1 0 cap_cmim w=18.7u l=18.7u
xcron2 ro2 0 cap_cmim w=18.7u l=18.7u
xcron3 ro3 0 cap_cmim w=18.7u l=18.7u
xcron4 ro4 0 cap_cmim w=18.7u l=18.7u
itest0 ro0 0 pulse(0 1u 13.6u 10n 10n 340n 4u)
itest1 ro1 0 pulse(0 1u 13.6u 10n 10n 340n 4u)
itest2 ro2 0 pulse(0 1u 13.6u 10n 10n 340n 4u)
itest3 ro3 0 pulse(0 1u 13.6u 10n 10n 340n 4u)
itest4 ro4 0 pulse(0 1u 13.6u 10n 10n 340n 4u)

.control
set num_threads=1
tran 1n 17u

* ON RESISTANCE
* mean(time lt T) * length(time) is the index of the first point at or after T.
let nbase = mean(time lt 13.55u) * length(time)
let npull = mean(time lt 13.94u) * length(time)
let ron = 0
foreach k 0 1 2 3 4
  let r = (v(ro$k)[nbase] - v(ro$k)[npull]) / 1e-6
  if r > ron
    let ron = r
  end
end

* LEAKAGE
let n1 = mean(time lt 15.5u) * length(time)
let n2 = mean(time lt 16.9u) * length(time)
let q1 = integ(i(vlk1))
let q2 = integ(i(vlk2))
let leak1 = abs(q1[n2] - q1[n1]) / (time[n2] - time[n1])
let leak2 = abs(q2[n2] - q2[n1]) / (time[n2] - time[n1])
let leak = 0.5 * (leak1 + leak2 + abs(leak1 - leak2))

* TERMINAL STRESS
* Every node pair spanned by a device of xdut, the isolated wells included, over the whole
* run. ngspice has no elementwise max, so max(a, b) is written as (a + b + |a - b|) / 2.
let vpair = abs(v(xdut.boot_bottom)-v(xdut.boot_top))
let d = abs(v(xdut.boot_bottom)-v(xdut.gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(xdut.hold_early))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(xdut.mid))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(xdut.pass_gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(vin))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(vout))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_bottom)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_top)-v(xdut.gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_top)-v(xdut.pass_gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.boot_top)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.casc)-v(xdut.gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.casc)-v(xdut.hold))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.casc)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.casc))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.gate)-v(xdut.mid))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.gate)-v(xdut.pass_gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.gate)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.gate)-v(vin))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.gate)-v(vout))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold)-v(xdut.nor_mid))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold)-v(track))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold)-v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold_early)-v(track))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold_early)-v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold_early)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.hold_early))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.mid)-v(vin))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.mid)-v(vout))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.nor_mid)-v(track))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.nor_mid)-v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.nor_mid)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.pass_gate)-v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.pass_gate)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.pass_gate))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(track)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(track))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.track_late)-v(vdda))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let d = abs(v(xdut.track_late))
let vpair = 0.5*(vpair + d + abs(vpair - d))
let vmax = vecmax(vpair)

* ENERGY
let nstart = mean(time lt 5u) * length(time)
let nend = length(time) - 1
let edd = integ(-v(vdda) * i(vdda))
let energy = (edd[nend] - edd[nstart]) / 3

* FIGURES
let ron_kohm = ron / 1e3
let leak_na = leak * 1e9
let energy_pj = energy * 1e12
echo "ron_kohm = $&ron_kohm"
echo "leak_na = $&leak_na"
echo "vmax_v = $&vmax"
echo "energy_pj = $&energy_pj"
.endc
.end
