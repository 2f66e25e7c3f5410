bootstrap_switch for the model: off leakage against the input and top-plate voltages
.include "@HEADER@"
.include "@NETLIST@"
.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 {vdd}
Vtrack track 0 0

* SWITCH IN HOLD
* The output source stands in for the held top plate, and its current is the leakage into it.
Vin vin 0 0
Vout vout 0 0
Xswitch vin vout track vdda 0 bootstrap_switch

.control
set num_threads=1
dc vin 0 1.0 0.25 vout 0 1.0 0.25
let count = length(v(vin))
let k = 0
while k < count
  let input = v(vin)[k]
  let top = v(vout)[k]
  let current = i(vout)[k]
  echo "reading leakage $&input $&top $&current"
  let k = k + 1
end
.endc

.end
