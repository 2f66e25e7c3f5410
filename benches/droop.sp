clearshuffle-sar droop: held voltage over one conversion with the input at the opposite full scale
.include ../spice/clearshuffle_sar.spice
.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 pwl(0 0 1u {vdd})
.param vddd_offset=0
Vddd vddd 0 pwl(0 0 1u {vdd+vddd_offset})
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10

* TRACK
* two ECG frames: track 2 to 3 us and 8 to 9 us, each followed by the 3.0 us from the
* sampling edge to the code update
Vtrack_b track_b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})

* INPUT
* +FS is sampled at 3 us and the input steps to -FS 50 ns later, then back for the second frame
Vstep_p source_p 0 pwl(0 {vref} 3.05u {vref} 3.051u 0 9.05u 0 9.051u {vref})
Rsource_p source_p vinp 1k
Vstep_n source_n 0 pwl(0 0 3.05u 0 3.051u {vref} 9.05u {vref} 9.051u 0)
Rsource_n source_n vinn 1k

* CORE
* bottom plates held at VREF and the comparator in reset
xcore vinp vinn vref vdda vddd 0 track_b 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd decision_p decision_n clearshuffle_sar

.control
save v(xcore.top_p) v(xcore.top_n)
tran 1n 12.2u 0 20n
let held = v(xcore.top_p) - v(xcore.top_n)
meas tran sampled_positive find held at=3.03u
meas tran end_positive find held at=6.0u
meas tran sampled_negative find held at=9.03u
meas tran end_negative find held at=12.0u
let droop_positive = abs(end_positive - sampled_positive) * 512
let droop_negative = abs(end_negative - sampled_negative) * 512
let droop_lsb = max(droop_positive, droop_negative)
print droop_positive droop_negative droop_lsb
.endc
.end
