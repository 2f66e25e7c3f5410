# The 16-point ramp on transistors and in the model, with the same PRBS seed.
set -euo pipefail
folder="$SIGNOFF_DIR"
model=build/model/clearshuffle_model

mkdir -p build
flock build/model.lock make -s model >&2

# TRANSISTOR RAMP
python3 benches/agreement.py deck > "$folder/ramp.sp"
if ! (cd "$folder" && ngspice -b ramp.sp > ramp.log 2>&1) \
   || grep -Eiq '^\s*error|simulation\(s\) aborted|timestep too small|unable to open' "$folder/ramp.log"; then
  echo "the transistor ramp failed: $folder/ramp.log" >&2
  exit 1
fi
python3 benches/agreement.py stimulus

# MODEL RAMP
# ngspice's devices are silent in a transient, so the model runs with its noise off.
bash model/characterise.sh
"$model" --pwl "$folder/stimulus.txt" --frames 16 --vref "$SIGNOFF_VREF" --vdd "$SIGNOFF_VDD" \
  +parameters="$folder/parameters.txt" +noise=0 > "$folder/model_frames.txt"

python3 benches/agreement.py compare
