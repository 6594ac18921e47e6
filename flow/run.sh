#!/usr/bin/env bash
# Konlad SAR logic through the stock OpenROAD flow, routed and timed at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
cores=${NUM_CORES:-$(nproc)}
design=ihp-sg13g2/konlad_sar/base

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "FLOW_HOME does not point at the OpenROAD flow scripts" >&2
    exit 1
fi

# Fresh run folder
# The flow's make would reuse results of an earlier run, and the figures must all come from this one.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}/"$design"

# Routing tracks on the cell grid
# TopMetal1 and TopMetal2 keep the platform's own tracks.
cat > "$work/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# Flow
flow_status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || flow_status=$?
if (( flow_status )); then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed with status $flow_status, log in $work/flow.log" >&2
fi

# Figures
report_status=0
python3 "$root/flow/report.py" "$work/reports/$design" "$work/logs/$design" || report_status=$?
(( flow_status == 0 && report_status == 0 ))
