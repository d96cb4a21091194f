#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-$flow/../build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

case "$work/" in
  "$(cd "$flow/.." && pwd)"/build/*) ;;
  "$(cd "$flow/.." && pwd)"/*) echo "error: work folder $work is inside the tracked tree" >&2; exit 2 ;;
esac

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
: "${NUM_CORES:=2}"
export NUM_CORES

rm -rf "$work"/{logs,objects,reports,results}
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
}

results=$work/results/sky130hd/cal/base
logs=$work/logs/sky130hd/cal/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done

# worst slack over both corners, on the routed design with its extracted parasitics
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $flow/cal.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach corner {slow fast} {
  puts "\$corner: setup [sta::worst_slack -max -corner \$corner] hold [sta::worst_slack -min -corner \$corner]"
}
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
EOF
openroad -no_init -exit "$work/slack.tcl" > "$work/slack.log" 2>&1 || {
  cat "$work/slack.log" >&2
  exit 1
}

setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/slack.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/slack.log")
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || violations=
# a design with no constrained path reads 1e30 here, which must not pass
if ! [[ $setup =~ ^-?[0-9]{1,4}\.[0-9]+$ && $hold =~ ^-?[0-9]{1,4}\.[0-9]+$ && $violations =~ ^[0-9]+$ ]]; then
  cat "$work/slack.log" >&2
  echo "error: a slack or the violation count could not be read" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
