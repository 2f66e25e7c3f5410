kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "ramp_code_error"
figure = "ramp.code_error_lsb"
max = 2
unit = "LSB"
about = "16-point ramp code error after offset and gain removal"

[[spec]]
name = "power_ppg"
figure = "power_ppg.analog_power_uw"
max = 6
unit = "uW"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "model_sndr"
figure = "model.sndr_nyquist_db"
min = 56
unit = "dB"
samples = 3

[[spec]]
name = "model_sndr_ecg"
figure = "model.sndr_ecg_db"
min = 57
unit = "dB"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
