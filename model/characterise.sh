# Block runs at the bench's corner and sample, written to parameters.txt in its run folder.
set -euo pipefail
root=$(pwd)
folder="$SIGNOFF_DIR"

for deck in cdac comparator comparator_noise leakage; do
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|g" -e "s|@NETLIST@|$SIGNOFF_NETLIST|g" -e "s|@ROOT@|$root|g" \
    "model/$deck.sp" > "$folder/$deck.sp"
  if ! (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1); then
    echo "the $deck deck failed: $folder/$deck.log" >&2
    exit 1
  fi
done

python3 model/analysis.py parameters "$folder" "$folder/parameters.txt" --temperature "$SIGNOFF_TEMP"
