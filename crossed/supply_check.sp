split supply: the VDDD that a bench deck takes at each corner

* SUPPLIES
* The same two lines as the block benches. A corner that sets vddd_offset overrides this
* default, because signoff repeats the corner's parameters after the deck.
.param vddd_offset=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd+vddd_offset}
Rdda vdda 0 1meg
Rddd vddd 0 1meg

.control
op
let vdda_v = v(vdda)
let vddd_v = v(vddd)
let vddd_offset_mv = (v(vddd) - v(vdda)) * 1e3
echo "vdda_v = $&vdda_v"
echo "vddd_v = $&vddd_v"
echo "vddd_offset_mv = $&vddd_offset_mv"
.endc
.end
