bootstrap_switch alone: on resistance over the input range after one hold phase
.options method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 pwl(0 0 0.5u {vdd})
.param vddd_offset=0
vddd vddd 0 pwl(0 0 0.5u {vdd+vddd_offset})

* TRACK PHASE
* The boot capacitor charges in the first hold, and the switch tracks from 1.5 us.
vtrk track_in 0 pulse(0 {vdd} 1.5u 0.2n 0.2n 1.5u 4u)
xbuf track track_in vddd 0 sg13g2_buf_1

* SWITCHES
* Each top plate is pulled by 1 uA late in the track, and ron is its shift divided by 1 uA.
vin0 in0 0 0
vin1 in1 0 0.5
vin2 in2 0 1.0
xsw0 in0 out0 track vdda 0 bootstrap_switch
xsw1 in1 out1 track vdda 0 bootstrap_switch
xsw2 in2 out2 track vdda 0 bootstrap_switch
xc0 out0 0 cap_cmim w=18.7u l=18.7u
xc1 out1 0 cap_cmim w=18.7u l=18.7u
xc2 out2 0 cap_cmim w=18.7u l=18.7u
itest0 out0 0 pulse(0 1u 2.4u 10n 10n 340n 4u)
itest1 out1 0 pulse(0 1u 2.4u 10n 10n 340n 4u)
itest2 out2 0 pulse(0 1u 2.4u 10n 10n 340n 4u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.8u

wrdata switch_alone.txt v(out0) v(out1) v(out2)
.endc
.end
