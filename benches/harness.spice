.include ../spice/clearshuffle_macro.spice
.include ../spice/clearshuffle_sar.spice

* SUPPLIES
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10

* CLOCK
* A 4 MHz digital oscillator drives the CLK pin through 1 ns ramps. The pin reaches
* only the logic model, and this source sets far fewer analog breakpoints than a
* pulse source, which matters over the 6,000 idle cycles of ECG mode.
Vclk_control clk_control 0 1
aclk_oscillator clk_control clk_digital clk_oscillator
.model clk_oscillator d_osc(cntl_array=[0 2] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=0)
aclk_pin [clk_digital] [clk] clk_pin
.model clk_pin dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* CONTROL PINS
* The oscillator rises at 125 ns + k * 250 ns and reset is released between edges,
* so frame n starts at 3.13 us + n * 4 us and samples 1 us later.
Vrst rst_n 0 pwl(0 0 2.1u 0 2.101u {vdd})
Ven en 0 pwl(0 0 1u {vdd})
Vdem dem_en 0 pwl(0 0 1u {vdd})

* STEP GUARD
* Bench only. ngspice puts no charge bound on the latch's femtofarad nodes, so a gear step can
* outlast several regeneration time constants and resolve the latch the wrong way. This source
* senses the comparator clock, the first stage's outputs and the regeneration nodes, and loads
* none of them. Its 1 GHz curvature holds the step near 100 ps while the comparator evaluates and
* is undecided, and again while a large input's lagging first-stage output rises through the
* second stage's threshold after the decision, where 2.5 ns steps flipped a decided latch. Its
* windows open and close on ramps and it drives a current into its own RC, because a window that
* switched in one step stopped runs with "timestep too small". The first window waits until a
* first-stage output has risen a third of the way to the latch's threshold, because the
* integration before that is smooth and takes most of a decision.
Bguard 0 guard I = 1m * sin(2*pi*1e9*time) * min(1, uramp((v(xmacro.xcore.comp_clk_b) - {0.4*vdd})/{0.2*vdd}))
+ * max(min(1, uramp(({0.6*vdd} - abs(v(xmacro.xcore.xcomparator.op) - v(xmacro.xcore.xcomparator.on)))/{0.2*vdd}))
+ * min(1, uramp((max(v(xmacro.xcore.xcomparator.fp), v(xmacro.xcore.xcomparator.fn)) - {0.08*vdd})/{0.05*vdd})),
+ min(1, uramp((max(v(xmacro.xcore.xcomparator.fp), v(xmacro.xcore.xcomparator.fn)) - {0.7*vdd})/{0.1*vdd}))
+ * min(1, uramp((min(v(xmacro.xcore.xcomparator.fp), v(xmacro.xcore.xcomparator.fn)) - {0.1*vdd})/{0.1*vdd}))
+ * min(1, uramp(({0.65*vdd} - min(v(xmacro.xcore.xcomparator.fp), v(xmacro.xcore.xcomparator.fn)))/{0.1*vdd})))
Cguard guard 0 1p
Rguard guard 0 1k

xmacro vinp vinn vref vdda vddd 0 clk rst_n en mode dem_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+ pointer4 pointer3 pointer2 pointer1 pointer0 clearshuffle_macro
