clearshuffle-sar ramp: 16-point staircase from -0.85 V to +0.85 V differential
.include harness.spice
.options method=gear reltol=1e-3 xtrtol=7

* INPUT
* level n = -0.85 V + n * 1.7 V / 15 for frame n, changed in the hold of frame n - 1
Vmode mode 0 0
Vcm_p cm_p 0 0.5
Vstair_p source_p cm_p pwl(
+ 0 -0.42500 6.5u -0.42500 6.502u -0.36833 10.5u -0.36833 10.502u -0.31167
+ 14.5u -0.31167 14.502u -0.25500 18.5u -0.25500 18.502u -0.19833 22.5u -0.19833 22.502u -0.14167
+ 26.5u -0.14167 26.502u -0.08500 30.5u -0.08500 30.502u -0.02833 34.5u -0.02833 34.502u +0.02833
+ 38.5u +0.02833 38.502u +0.08500 42.5u +0.08500 42.502u +0.14167 46.5u +0.14167 46.502u +0.19833
+ 50.5u +0.19833 50.502u +0.25500 54.5u +0.25500 54.502u +0.31167 58.5u +0.31167 58.502u +0.36833
+ 62.5u +0.36833 62.502u +0.42500)
Rsource_p source_p vinp 1k
Vcm_n cm_n 0 0.5
Vstair_n source_n cm_n pwl(
+ 0 +0.42500 6.5u +0.42500 6.502u +0.36833 10.5u +0.36833 10.502u +0.31167
+ 14.5u +0.31167 14.502u +0.25500 18.5u +0.25500 18.502u +0.19833 22.5u +0.19833 22.502u +0.14167
+ 26.5u +0.14167 26.502u +0.08500 30.5u +0.08500 30.502u +0.02833 34.5u +0.02833 34.502u -0.02833
+ 38.5u -0.02833 38.502u -0.08500 42.5u -0.08500 42.502u -0.14167 46.5u -0.14167 46.502u -0.19833
+ 50.5u -0.19833 50.502u -0.25500 54.5u -0.25500 54.502u -0.31167 58.5u -0.31167 58.502u -0.36833
+ 62.5u -0.36833 62.502u -0.42500)
Rsource_n source_n vinn 1k

.control
set wr_singlescale
set wr_vecnames
save v(source_p) v(source_n) v(xmacro.track_b) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pointer4) v(pointer3) v(pointer2) v(pointer1) v(pointer0)
+ v(xmacro.xcore.top_p) v(xmacro.xcore.top_n) v(xmacro.xcore.comp_clk_b) v(xmacro.comp_p) v(xmacro.comp_n)
+ v(xmacro.xcore.xcomparator.op) v(xmacro.xcore.xcomparator.on)
tran 10n 68u 0 50n
wrdata ramp.txt v(source_p) v(source_n) v(xmacro.track_b) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pointer4) v(pointer3) v(pointer2) v(pointer1) v(pointer0)
+ v(xmacro.xcore.top_p) v(xmacro.xcore.top_n) v(xmacro.xcore.comp_clk_b) v(xmacro.comp_p) v(xmacro.comp_n)
+ v(xmacro.xcore.xcomparator.op) v(xmacro.xcore.xcomparator.on)
.endc
.end
