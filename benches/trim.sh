#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "trim: $*" >&2
  exit 1
}

# INPUTS
root=$(pwd)
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
  [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" cells/tulca_core.spice \
            cells/tulca_channel.spice benches/line.inc rtl/tulca_trim_sar.sv; do
  [ -r "$file" ] || fail "cannot read $file"
done
for tool in iverilog ngspice; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
vdd=$SIGNOFF_VDD

# MODE
# The string's top on the clean reference by default, on VDD with SIGNOFF_VREFTIED=1.
# The tester's half step follows the nominal top of the string, not its tolerance.
vref=${SIGNOFF_VREF:-1.5}
tied=${SIGNOFF_VREFTIED:-0}
# signoff passes a parameter as a number, 1.0 for 1
[[ $tied =~ ^[01](\.0*)?$ ]] || fail "SIGNOFF_VREFTIED must be 0 or 1, not $tied"
tied=${tied%%.*}
case $tied in
  0) half_step="1.5/750" ;;
  1) half_step="$vdd/750" ;;
  *) fail "SIGNOFF_VREFTIED must be 0 or 1, not $tied" ;;
esac
awk -v value="$vref" 'BEGIN { exit !(value ~ /^[0-9.]+$/ && value > 1 && value < 2) }' \
  || fail "SIGNOFF_VREF of $vref is not a reference level"
threshold=$(awk "BEGIN { printf \"%.6f\", 0.45 + $half_step }")

# RTL
iverilog -g2012 -o "$run/trim_sar.vvp" rtl/tulca_trim_sar.sv \
  || fail "iverilog failed"

# LEVELS ABOVE THE CELLS
# The cells come from the signoff netlist. A level above them that it does
# not define is taken without its .include lines, so no block is defined twice.
levels=""
for level in tulca_core tulca_channel; do
  grep -qi "^\.subckt $level " "$netlist" && continue
  sed -E '/^[[:space:]]*\.include[[:space:]]/Id' "cells/$level.spice" > "$run/$level.spice"
  grep -qi "^\.subckt $level " "$run/$level.spice" \
    || fail "no $level subcircuit in cells/$level.spice"
  levels+=".include $run/$level.spice"$'\n'
done

# TIMING
# The tester clocks the answer in at the bus read (tread, 5 ns before COL
# falls), once in each of the first six lines. The seventh line runs with the
# held code. A start pulse comes before the first line's read.
lines=7
clock="0 0 300n 0 302n {vdd} 400n {vdd} 402n 0"
for ((line = 0; line < lines - 1; line++)); do
  at="tstart+$line*tline+tread"
  clock+=" {$at-1n} 0 {$at+1n} {vdd} {$at+101n} {vdd} {$at+103n} 0"
done

measures=""
for ((line = 0; line < lines; line++)); do
  measures+=".meas tran bus$line find v(bus) at={tstart+$line*tline+tread}"$'\n'
done
for bit in 0 1 2 3 4 5; do
  measures+=".meas tran t$bit find v(t$bit) at={tstart+$lines*tline-100n}"$'\n'
done
measures+=".meas tran done_level find v(done) at={tstart+$lines*tline-100n}"$'\n'

# DECK
cat > "$run/.spiceinit" <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

cat > "$run/trim.sp" <<DECK
* TULCA trim search, SAR logic by d_cosim around the channel
.include $header
.include $netlist
${levels}.include $root/benches/line.inc

* CHANNEL
xchannel VDD 0 IBIAS VREF PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus pix tulca_channel
vdd VDD 0 {vdd}
.param vref=$vref vreftied=$tied
.include $root/benches/vref.inc
vpd pd_drive 0 0
rpd pd_drive PD 1k
* bias bank output: 2 uA with 50 MOhm and 0.2 pF
ibias VDD IBIAS 2u
rbias VDD IBIAS 50meg
cbias IBIAS 0 0.2p
* shared readout bus (wire estimate)
cbus bus 0 2p

* TESTER
* The comparison is the tester's, outside the IP: BUS against the dark target
* plus half a step, read by the search at each clock edge.
* d_cosim starts every input at 0 without an event, so reset is pulsed from
* high to give the logic the falling edge that its asynchronous reset needs.
vrstn rstn_drive 0 PWL(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
vstart start_drive 0 PWL(0 0 200n 0 202n {vdd} 500n {vdd} 502n 0)
vclk clk_drive 0 PWL($clock)
rrstn rstn_drive rstn 1k
rstart start_drive start 1k
rclk clk_drive clk 1k
ainputs [clk rstn start] [clk_d rstn_d start_d] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acompare [bus] [above_d] tester_compare
.model tester_compare adc_bridge in_low=$threshold in_high=$threshold

* SEARCH LOGIC
asar [clk_d rstn_d start_d above_d] [t5_d t4_d t3_d t2_d t1_d t0_d done_d] trim_sar
.model trim_sar d_cosim simulation="ivlng" sim_args=["trim_sar.vvp"]
acode [t0_d t1_d t2_d t3_d t4_d t5_d done_d] [t0_drive t1_drive t2_drive t3_drive t4_drive t5_drive done] code_out
.model code_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rt0 t0_drive T0 1k
rt1 t1_drive T1 1k
rt2 t2_drive T2 1k
rt3 t3_drive T3 1k
rt4 t4_drive T4 1k
rt5 t5_drive T5 1k

* ANALYSIS
* No .control block, because a run command there would repeat the transient
* with the logic already finished. The run folder's .spiceinit holds the
* thread count.
.save v(bus) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done)
.tran 2n {tstart+$lines*tline} 0 20n
${measures}.end
DECK

# RUN
cd "$run"
status=0
TIMEFORMAT='%3U s user, %3S s system'
{ time ngspice -b trim.sp > trim.log 2>&1; } 2> cpu.txt || status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with $status (see $run/trim.log)"
# A line that ngspice skips, or a bridge that does not match the logic's
# ports, only gives a warning, so those fail the run as well.
problems='error|fatal|abort|ignored|not a valid|unknown|undefined|could not|cannot|'
problems+='singular|timestep too small|mismatched|unable to open|shim failed'
if grep -Eiq "$problems" trim.log; then
  grep -Ei "$problems" trim.log | head -5 >&2
  fail "ngspice reported a problem (see $run/trim.log)"
fi

# RESULTS
# Every figure must come from this run's measures, and the code held by the
# logic must match the one that the line readings give.
echo "trim: CPU time of ngspice with the logic $(cat cpu.txt)" >&2
awk -v vdd="$vdd" -v threshold="$threshold" -v lines="$lines" '
  $2 == "=" && $1 ~ /^(bus[0-9]|t[0-5]|done_level)$/ { value[$1] = $3; seen[$1] = 1 }
  END {
    for (line = 0; line < lines; line++) need["bus" line] = 1
    for (bit = 0; bit < 6; bit++) need["t" bit] = 1
    need["done_level"] = 1
    for (name in need) if (!(name in seen) || value[name] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
      print "trim: measure " name " missing or unreadable" > "/dev/stderr"; exit 1
    }

    code = 0
    for (bit = 0; bit < 6; bit++) {
      level = value["t" bit] / vdd
      if (level > 0.1 && level < 0.9) {
        print "trim: bit T" bit " is not at a logic level" > "/dev/stderr"; exit 1
      }
      if (level >= 0.9) code += 2 ^ bit
    }
    if (value["done_level"] < 0.9 * vdd) { print "trim: search did not finish" > "/dev/stderr"; exit 1 }

    # A reading within 0.1 mV of the threshold can fall either way at the
    # clock edge, so it excuses a difference.
    expected = 0; trial = 32; close_call = 0
    for (line = 0; line < lines - 1; line++) {
      bus = value["bus" line]
      if ((bus - threshold) ^ 2 < 1e-8) close_call = 1
      if (bus <= threshold) expected += trial
      trial /= 2
      printf "trim: line %d bus %.5f V\n", line + 1, bus > "/dev/stderr"
    }
    printf "trim: line %d bus %.5f V with the held code\n", lines, value["bus" (lines - 1)] > "/dev/stderr"
    if (code != expected && !close_call) {
      print "trim: held code " code " but the line readings give " expected > "/dev/stderr"; exit 1
    }

    error = value["bus" (lines - 1)] - 0.45
    printf "dark_error_mv = %.3f\n", 1000 * (error < 0 ? -error : error)
    printf "code = %d\n", code
  }' trim.log
