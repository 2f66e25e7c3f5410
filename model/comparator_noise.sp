two_stage_comparator for the model: input noise density at 0.5, 0.25 and 0 V common mode
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* NOISE COPY
* A static copy with CLK between the two drivers' trip points, where the tail driver is low and
* the reset driver still high, which is the integration-phase bias of stage 1. The reset
* switches add noise that the real circuit does not have while it integrates, so the estimate
* errs high. An ideal source holds that level.
Vnzck cknz 0 {vdd/2}
Vnzcm nzcm 0 dc 0.5
Vnzp inpnz nzcm dc 0 ac 1
Xnz inpnz nzcm cknz outpnz outnnz vdda 0 two_stage_comparator
Xloadpnz loadpnz outpnz vddd 0 sg13g2_buf_1
Xloadnnz loadnnz outnnz vddd 0 sg13g2_buf_1

.csparam supply={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1

* NOISE BIAS
let vsupply = supply
dc vnzck 0 $&vsupply 2m
let tailon = 0.05*vsupply
let ckbias = 0
meas dc ckbias when v(xnz.tailb)=$&tailon fall=1
let rsthigh = 0
meas dc rsthigh find v(xnz.rst) at=$&ckbias
let rstmin = 0.9*vsupply
if rsthigh < rstmin
  echo "error: rst is $&rsthigh V where the tail turns on, so the noise copy has no integration bias"
  quit 1
end
alter vnzck dc=$&ckbias
echo "reading noise_bias $&ckbias"

* SPECTRA
* The input-referred density at each common mode goes to a file of its own.
alter vnzcm dc=0.5
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise1
wrdata noise_0v50.txt inoise_spectrum
alter vnzcm dc=0.25
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise3
wrdata noise_0v25.txt inoise_spectrum
alter vnzcm dc=0
noise v(xnz.fp, xnz.fn) vnzp dec 20 1k 100G
setplot noise5
wrdata noise_0v00.txt inoise_spectrum
.endc

.end
