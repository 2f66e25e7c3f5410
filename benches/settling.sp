clearshuffle-sar settling: full-scale step through 1 kOhm at the start of a 1 us track
.include ../spice/clearshuffle_sar.spice
.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 pwl(0 0 1u {vdd})
.param vddd_offset=0
Vddd vddd 0 pwl(0 0 1u {vdd+vddd_offset})
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10

* TRACK
* A 10 us track at each level sets the reference, and a 1 us track that starts with
* the step is held against it: -FS held 2 to 12 us, +FS stepped 14 to 15 us, +FS
* held 17 to 27 us, -FS stepped 29 to 30 us.
Vtrack_b track_b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd}
+ 17u {vdd} 17.001u 0 27u 0 27.001u {vdd} 29u {vdd} 29.001u 0 30u 0 30.001u {vdd})

* INPUT
Vstep_p source_p 0 pwl(0 0 14u 0 14.001u {vref} 29u {vref} 29.001u 0)
Rsource_p source_p vinp 1k
Vstep_n source_n 0 pwl(0 {vref} 14u {vref} 14.001u 0 29u 0 29.001u {vref})
Rsource_n source_n vinn 1k

* CORE
* bottom plates held at VREF and the comparator in reset, as in the track phase
xcore vinp vinn vref vdda vddd 0 track_b 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd decision_p decision_n clearshuffle_sar

.control
set wr_singlescale
set wr_vecnames
save v(xcore.top_p) v(xcore.top_n)
tran 1n 31u 0 20n
wrdata settling.txt v(xcore.top_p) v(xcore.top_n)
.endc
.end
