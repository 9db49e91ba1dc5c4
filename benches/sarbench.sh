#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "sarbench: $*" >&2
  exit 1
}

# INPUTS
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
sources=(benches/sarbench.sv rtl/tulca_trim_sar.sv model/tulca_channel.sv model/tulca_line.sv)
parameters=tests/cases/model_tt.par
for file in "${sources[@]}" "$parameters"; do
  [ -r "$file" ] || fail "cannot read $file"
done
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
parts=${SARBENCH_PARTS:-1}
[[ $parts =~ ^[1-9][0-9]?$ ]] || fail "SARBENCH_PARTS is '$parts', not a count of parts"
mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
parameters=$(realpath "$parameters")

# COMPILE
iverilog -g2012 -o "$run/sarbench.vvp" "${sources[@]}" > "$run/iverilog.log" 2>&1 \
  || { cat "$run/iverilog.log" >&2; fail "iverilog failed"; }

# RUN
# The cases can be dealt out to parts that run side by side (SARBENCH_PARTS). Each case sweeps
# all 64 codes with one model line apiece. A part that hangs is stopped by the bench's own
# watchdog on simulated time.
start=$SECONDS
pids=()
for ((part = 0; part < parts; part++)); do
  vvp -n "$run/sarbench.vvp" +tulca_parameters="$parameters" +part=$part +parts=$parts \
    > "$run/part$part.log" 2>&1 &
  pids+=($!)
done
status=0
for ((part = 0; part < parts; part++)); do
  wait "${pids[part]}" || { echo "sarbench: part $part exited with $? (see $run/part$part.log)" >&2; status=1; }
done
[ "$status" -eq 0 ] || fail "a simulation failed"
echo "sarbench: $parts parts in $((SECONDS - start)) s" >&2

# RESULTS
# Each part must end with its count of failing cases, and the parts together must have run
# every case exactly once.
for ((part = 0; part < parts; part++)); do
  grep '^sarbench: ' "$run/part$part.log" | grep -v ' ran [0-9]* of [0-9]* cases$' || true
done | sort -s -n -k 2,2
for ((part = 0; part < parts; part++)); do
  cat "$run/part$part.log"
done | awk -v parts="$parts" '
  /^sarbench: part [0-9]+ of [0-9]+ ran [0-9]+ of [0-9]+ cases$/ { ran += $7; total = $9; summaries++ }
  /^failures = / {
    if ($3 !~ /^[0-9]+$/) { print "sarbench: unreadable line: " $0 > "/dev/stderr"; exit 1 }
    failures += $3; figures++
  }
  END {
    if (summaries != parts || figures != parts) {
      printf "sarbench: %d failure counts and %d summaries from %d parts\n", figures, summaries, parts > "/dev/stderr"
      exit 1
    }
    if (ran != total || total == 0) {
      print "sarbench: the parts ran " ran " of " total " cases" > "/dev/stderr"
      exit 1
    }
    printf "sarbench: %d cases\n", total
    printf "failures = %d\n", failures
  }'
