#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh: pll_ctrl through the stock OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------

set -u
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
case $work in
  /*) ;;
  *)  work=$root/$work ;;
esac

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold the flow's Makefile"
  exit 1
fi
for tool in yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "run.sh: missing tool $tool"; exit 1; }
done

# ---- flow -------------------------------------------------------------------

# make keeps any result newer than its sources, so an earlier run's folders
# are removed to avoid reading its reports.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" > "$work/flow.log" 2>&1
status=$?
echo "flow: exit $status after $(( $(date +%s) - start )) s, log in $work/flow.log"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  exit 1
fi

# ---- figures ----------------------------------------------------------------

logs=$work/logs/sky130hd/pll_ctrl/base
reports=$work/reports/sky130hd/pll_ctrl/base
python3 "$root/flow/report.py" "$logs/5_2_route.json" "$logs/6_report.json" \
  "$reports/6_corners.rpt" || exit 1
