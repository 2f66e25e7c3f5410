#!/usr/bin/env bash
set -u

export config=crossed/crossed.toml
crossings="slow_hot_low slow_cold_high fast_hot_low fast_cold_high sf_cold_low fs_cold_low
slow_devices_fast_passives fast_devices_slow_passives"
# The split set runs each sign-off extreme with VDDD tied too, so that both sit in one table.
splits="slow_cold slow_cold_vddd_high slow_cold_vddd_low fast_hot fast_hot_vddd_high fast_hot_vddd_low"
jobs_at_once=${CROSSED_JOBS:-3}

# SETS
# "crossed/run.sh" runs both sets with their own benches, "crossed/run.sh split comparator"
# one set with the benches named.
sets="crossings split"
case ${1:-} in
  crossings|split) sets=$1; shift ;;
esac
if [ $# -gt 0 ]; then
  crossing_benches="$*"
  split_benches="$*"
else
  crossing_benches="bootstrap settling droop cdac comparator"
  split_benches="bootstrap settling droop comparator"
fi

# RUNS
# Each run has its own folder, which signoff empties first.
run_one() {
  local out=$1 bench=$2 corner=$3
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

# SUPPLY CHECK
# Every split corner must reach the decks with its own VDDD, and each sign-off twin with VDDD
# equal to VDDA, before any long run starts.
check_supply() {
  local out=$1/supply_check
  local status=0 corner expected
  mkdir -p "$out"
  while read -r corner expected; do
    signoff sim "$config" supply_check --corner "$corner" --samples 0 -j 1 \
      --out "$out/$corner" > "$out/$corner.log" 2>&1
    echo -n "supply $corner: "
    python3 crossed/supply_offset.py "$out/$corner/spec/supply_check/$corner/run.log" "$expected" || status=1
  done <<EOF
slow_cold 0
fast_hot 0
slow_cold_vddd_high 50
slow_cold_vddd_low -50
fast_hot_vddd_high 50
fast_hot_vddd_low -50
EOF
  return $status
}

# ONE SET
# The job list keeps the order of the benches, so the long comparator runs start last.
run_set() {
  local out=$1 corners=$2 benches=$3
  local jobs=$out/jobs.txt status=0 bench corner values logs
  mkdir -p "$out"
  : > "$jobs"
  for bench in $benches; do
    for corner in $corners; do
      echo "$out $bench $corner" >> "$jobs"
    done
  done

  {
    echo "start $(date -u +%FT%TZ) commit $(git log -1 --format=%h)"
    git status --short
  } > "$out/state.txt"

  xargs -P "$jobs_at_once" -L 1 bash -c 'run_one "$0" "$1" "$2"' < "$jobs" || status=1

  {
    echo "end $(date -u +%FT%TZ) commit $(git log -1 --format=%h)"
    git status --short
  } >> "$out/state.txt"

  # Every run must leave its judged rows, or the whole set fails.
  echo "bench,row,where,value,unit,netlist" > "$out/values.csv"
  while read -r _ bench corner; do
    values=$out/$bench/$corner/spec/values.csv
    if [ -s "$values" ] && [ "$(wc -l < "$values")" -gt 1 ]; then
      tail -n +2 "$values" | sed "s/^/$bench,/" >> "$out/values.csv"
    else
      echo "no judged rows from $bench at $corner"
      status=1
    fi
  done < "$jobs"

  logs=$(awk '{ print $1 "/" $2 "/" $3 ".log" }' "$jobs")
  echo "$(grep -h '^row .* met ' $logs | wc -l) rows met, see $out/values.csv"
  if grep -hE '^row .*(missed|not measured)' $logs; then
    status=1
  fi
  return $status
}

status=0
for set in $sets; do
  case $set in
    crossings)
      run_set build/crossed "$crossings" "$crossing_benches" || status=1
      ;;
    split)
      if check_supply build/crossed/split; then
        run_set build/crossed/split "$splits" "$split_benches" || status=1
      else
        status=1
      fi
      ;;
  esac
done
exit $status
