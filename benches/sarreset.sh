#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "sarreset: $*" >&2
  exit 1
}

# INPUTS
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
for file in rtl/tulca_trim_sar.sv benches/sarreset.sv scripts/sar_figures.py; do
  [ -r "$file" ] || fail "cannot read $file"
done
for tool in iverilog vvp python3 timeout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)

# COMPILE
iverilog -g2012 -o "$run/sarreset.vvp" benches/sarreset.sv rtl/tulca_trim_sar.sv \
  > "$run/iverilog.log" 2>&1 || { cat "$run/iverilog.log" >&2; fail "iverilog failed"; }

# SIMULATE
# The test ends in well under a second, so a minute means it hangs.
status=0
timeout 60 vvp -n "$run/sarreset.vvp" > "$run/sarreset.log" 2>&1 || status=$?
[ "$status" -ne 124 ] || fail "vvp did not finish in 60 s"
[ "$status" -eq 0 ] || { tail -5 "$run/sarreset.log" >&2; fail "vvp exited with $status"; }
grep '^sarreset:' "$run/sarreset.log" >&2 || true

# FIGURE
python3 scripts/sar_figures.py reset "$run/sarreset.log"
