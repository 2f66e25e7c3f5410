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

* COMPARATOR CLOCK
* high in the second half of cycles 4 to 13 of each frame, the ten decisions of a conversion
Vcomp_clk comp_clk 0 pwl(0 0
+ 3125n 0 3126n {vdd} 3250n {vdd} 3251n 0
+ 3375n 0 3376n {vdd} 3500n {vdd} 3501n 0
+ 3625n 0 3626n {vdd} 3750n {vdd} 3751n 0
+ 3875n 0 3876n {vdd} 4000n {vdd} 4001n 0
+ 4125n 0 4126n {vdd} 4250n {vdd} 4251n 0
+ 4375n 0 4376n {vdd} 4500n {vdd} 4501n 0
+ 4625n 0 4626n {vdd} 4750n {vdd} 4751n 0
+ 4875n 0 4876n {vdd} 5000n {vdd} 5001n 0
+ 5125n 0 5126n {vdd} 5250n {vdd} 5251n 0
+ 5375n 0 5376n {vdd} 5500n {vdd} 5501n 0
+ 9125n 0 9126n {vdd} 9250n {vdd} 9251n 0
+ 9375n 0 9376n {vdd} 9500n {vdd} 9501n 0
+ 9625n 0 9626n {vdd} 9750n {vdd} 9751n 0
+ 9875n 0 9876n {vdd} 10000n {vdd} 10001n 0
+ 10125n 0 10126n {vdd} 10250n {vdd} 10251n 0
+ 10375n 0 10376n {vdd} 10500n {vdd} 10501n 0
+ 10625n 0 10626n {vdd} 10750n {vdd} 10751n 0
+ 10875n 0 10876n {vdd} 11000n {vdd} 11001n 0
+ 11125n 0 11126n {vdd} 11250n {vdd} 11251n 0
+ 11375n 0 11376n {vdd} 11500n {vdd} 11501n 0)

* INPUT
* +FS is sampled at 3 us and the input steps to -FS 50 ns later, then back for the second frame
Vstep_p source_p 0 pwl(0 {vref} 3.05u {vref} 3.051u 0 9.05u 0 9.051u {vref})
Rsource_p source_p vinp 1k
Vstep_n source_n 0 pwl(0 0 3.05u 0 3.051u {vref} 9.05u {vref} 9.051u 0)
Rsource_n source_n vinn 1k

* CORE
* bottom plates held at VREF
xcore vinp vinn vref vdda vddd 0 track_b comp_clk
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd decision_p decision_n clearshuffle_sar

.control
save v(xcore.top_p) v(xcore.top_n) v(xcore.comp_clk_b)
tran 1n 12.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(xcore.top_p) v(xcore.top_n) v(xcore.comp_clk_b)
.endc
.end
