#!/usr/bin/env bash
# seqflow: rtl/ilogate_seq.sv through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, ihp-sg13g2,
# sg13g2_stdcell) with flow/config.mk and flow/ilogate_seq.sdc: synthesis to the routed, filled
# design and its final report (extracted parasitics, slow and fast Liberty corners, 5% derate).
# Then prints setup_slack_ns, hold_slack_ns and route_violations (ilogate.flow_report).
# Run from the project's root by signoff (bench seqflow in signoff/ilogate.toml) and `make seqflow`.
# Every run starts from an empty folder: nothing of an earlier run is read. The flow's own
# `make lvs` is not run (it fails as installed). Three cores at most.
set -euo pipefail
work=$(realpath -m "${SIGNOFF_DIR:-build/seqflow}")/orfs
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=3 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "seqflow: the flow failed; see $work/flow.log" >&2
  exit 1
fi
base=ihp-sg13g2/ilogate_seq/base
exec python3 -m ilogate.flow_report "$work/logs/$base" "$work/results/$base"
