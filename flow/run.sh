#!/usr/bin/env bash
set -euo pipefail

step=$1
root=$(pwd)
build=$(realpath -m "$2")
top=$3
shift 3
sources=""
for source in "$@"; do
  sources+="$(realpath "$source") "
done

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow"
      WORK_HOME="$build" FLOW_TOP="$top" FLOW_SOURCES="$sources")
logs=$build/logs/sky130hd/$top/base

case $step in
  # FLOW
  route)
    rm -rf "$build"
    mkdir -p "$build"
    if ! "${orfs[@]}" "$logs/6_report.log" > "$build/flow.log" 2>&1; then
      tail -n 30 "$build/flow.log" >&2
      echo "flow: the ORFS flow failed, see $build/flow.log" >&2
      exit 1
    fi
    ;;

  # TIMING AND ROUTE
  timing)
    if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing \
         > "$build/timing.log" 2>&1; then
      tail -n 30 "$build/timing.log" >&2
      echo "flow: the timing session failed, see $build/timing.log" >&2
      exit 1
    fi
    status=0
    for figure in setup_slack_ns hold_slack_ns route_violations input_hold_slow_ns input_hold_fast_ns \
                  latch_borrow_share_pct; do
      line=$(grep -E "^$figure = -?[0-9]+(\.[0-9]+)?$" "$build/timing.log" || true)
      if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
        echo "flow: no single $figure in $build/timing.log" >&2
        status=1
      else
        echo "$line"
      fi
    done
    exit $status
    ;;

  *)
    echo "flow: unknown step $step (route or timing)" >&2
    exit 2
    ;;
esac
