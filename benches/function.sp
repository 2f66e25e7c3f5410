clearshuffle-sar function: slow ramp then sine, 1 kOhm per side
.include harness.spice
.options method=gear reltol=1e-3 xtrtol=7

* INPUT
* Frame n samples at 4.13 us + n * 4 us. The ramp spans frames 0 to 7 and the sine,
* 3 cycles in 16 frames, frames 8 to 23. The switch from one to the other falls in
* the hold of frame 7. The 16-point ramp of the ramp bench covers the finer steps, so
* eight ramp frames here keep the run under 10 minutes.
.param vcm=0.5 peak=0.85 tramp0=4.13u tramp1=32.13u tsine=34u fsine=46875
Vmode mode 0 0
Vcm_p cm_p 0 {vcm}
Vramp_p ramp_p cm_p pwl(0 {-peak/2} {tramp0} {-peak/2} {tramp1} {peak/2} 33u {peak/2} 33.5u 0)
Vsine_p source_p ramp_p sin(0 {peak/2} {fsine} {tsine})
Rsource_p source_p vinp 1k
Vcm_n cm_n 0 {vcm}
Vramp_n ramp_n cm_n pwl(0 {peak/2} {tramp0} {peak/2} {tramp1} {-peak/2} 33u {-peak/2} 33.5u 0)
Vsine_n source_n ramp_n sin(0 {-peak/2} {fsine} {tsine})
Rsource_n source_n vinn 1k

.control
set wr_singlescale
set wr_vecnames
save v(source_p) v(source_n) v(xmacro.track_b) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pointer4) v(pointer3) v(pointer2) v(pointer1) v(pointer0)
+ v(xmacro.xcore.top_p) v(xmacro.xcore.top_n) v(xmacro.xcore.comp_clk_b) v(xmacro.comp_p) v(xmacro.comp_n)
+ v(xmacro.xcore.xcomparator.op) v(xmacro.xcore.xcomparator.on)
tran 10n 99.5u 0 50n
wrdata function.txt v(source_p) v(source_n) v(xmacro.track_b) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pointer4) v(pointer3) v(pointer2) v(pointer1) v(pointer0)
+ v(xmacro.xcore.top_p) v(xmacro.xcore.top_n) v(xmacro.xcore.comp_clk_b) v(xmacro.comp_p) v(xmacro.comp_n)
+ v(xmacro.xcore.xcomparator.op) v(xmacro.xcore.xcomparator.on)
.endc
.end
