#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
export TMPDIR=/tmp
work=$root/build/flow
results=$work/results/sky130hd/mv_ctrl/base
logs=$work/logs/sky130hd/mv_ctrl/base
reports=$work/reports/sky130hd/mv_ctrl/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST AND FLOW
make -s rtl > /dev/null
rm -rf "$work"
mkdir -p "$work"
if ! timeout 1800 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    MV_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || { echo "no $file" >&2; exit 1; }
done

# TIMING, ONE CORNER AT A TIME
declare -A slack
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  MV_CORNER=$name MV_LIB=$kit_lib/sky130_fd_sc_hd__${corner#*:}.lib MV_RESULTS=$results \
    MV_SDC=$root/flow/mv_ctrl.sdc MV_OUT=$work timeout 600 openroad -no_init -exit "$root/flow/sta.tcl" \
    > "$work/sta_$name.log" 2>&1 || { tail -20 "$work/sta_$name.log" >&2; exit 1; }
  grep -E "^(lap|setup|hold)_ns" "$work/sta_$name.log" | sed "s/^/$name /"
  value=$(sed -n 's/^slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/sta_$name.log")
  [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "no slack at $name" >&2; exit 1; }
  slack[$name]=$value
done

# VIOLATIONS
# Routing DRC from the router's report, and antenna violations from its last check.
test -f "$reports/5_route_drc.rpt" || { echo "no routing DRC report" >&2; exit 1; }
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antenna_log=$logs/5_2_route.log
nets=$(grep "ANT-0002" "$antenna_log" | tail -1 | sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p')
pins=$(grep "ANT-0001" "$antenna_log" | tail -1 | sed -n 's/.*Found \([0-9]*\) pin violations.*/\1/p')
[[ -n $nets && -n $pins ]] || { echo "no antenna check in $antenna_log" >&2; exit 1; }
echo "drc = $drc, antenna nets = $nets, antenna pins = $pins"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $((drc + nets + pins))"
# times runs in this shell only when it writes to a file, and its second line is the children's time.
times > "$work/times.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow CPU time: %.1f s\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/times.txt"
