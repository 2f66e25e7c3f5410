#!/usr/bin/env bash
set -u

export config=crossed/crossed.toml
export out=build/crossed
corners="slow_hot_low slow_cold_high fast_hot_low fast_cold_high sf_cold_low fs_cold_low
slow_devices_fast_passives fast_devices_slow_passives"
benches=${*:-"bootstrap settling droop cdac comparator"}

# JOB LIST
# The list keeps the order of the benches, so the long comparator runs start last.
mkdir -p "$out"
jobs=$out/jobs.txt
: > "$jobs"
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner" >> "$jobs"
  done
done

# SOURCE STATE
{
  echo "start $(date -u +%FT%TZ) commit $(git log -1 --format=%h)"
  git status --short
} > "$out/state.txt"

# RUNS
# Three at a time, each in its own folder, which signoff empties first.
run_one() {
  local bench=$1 corner=$2
  local dir=$out/$bench/$corner
  mkdir -p "$dir"
  if signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$dir" > "$dir.log" 2>&1; then
    echo "done   $bench $corner"
  elif grep -q '^row .* missed' "$dir.log"; then
    echo "missed $bench $corner (see $dir.log)"
    return 1
  else
    echo "FAILED $bench $corner (see $dir.log)"
    return 1
  fi
}
export -f run_one
xargs -P 3 -L 1 bash -c 'run_one "$0" "$1"' < "$jobs"
status=$?

{
  echo "end $(date -u +%FT%TZ) commit $(git log -1 --format=%h)"
  git status --short
} >> "$out/state.txt"

# SUMMARY
# Every run must leave its judged rows, or the whole set fails.
summary=$out/values.csv
echo "bench,row,where,value,unit,netlist" > "$summary"
while read -r bench corner; do
  values=$out/$bench/$corner/spec/values.csv
  if [ -s "$values" ] && [ "$(wc -l < "$values")" -gt 1 ]; then
    tail -n +2 "$values" | sed "s/^/$bench,/" >> "$summary"
  else
    echo "no judged rows from $bench at $corner"
    status=1
  fi
done < "$jobs"

logs=$(sed "s|^\([^ ]*\) \(.*\)|$out/\1/\2.log|" "$jobs")
echo "$(grep -h '^row .* met ' $logs | wc -l) rows met, see $summary"
if grep -hE '^row .*(missed|not measured)' $logs; then
  status=1
fi
exit $status
