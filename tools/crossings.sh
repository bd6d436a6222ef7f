#!/usr/bin/env bash
# habgmc: corner crossings, outside CI. Runs each block's shortest bench once (no mismatch) at each
# crossing corner of tools/crossings.toml and writes doc/corners.md (tools/crossings.py).
#
#   tools/crossings.sh [-D NAME=VALUE]...      e.g. tools/crossings.sh -D view=schematic
#
# Environment: CROSSINGS_OUT (run folder, default build/crossings), CROSSINGS_JOBS (cores for
# signoff sim, default 2), CROSSINGS_CORNERS and CROSSINGS_BENCHES (to narrow a rerun; the doc
# then holds only those). About 12 minutes of wall time with CROSSINGS_JOBS=7 (5057bbf).
set -euo pipefail
cd "$(dirname "$0")/.."

OUT=${CROSSINGS_OUT:-build/crossings}
JOBS=${CROSSINGS_JOBS:-2}
CORNERS=${CROSSINGS_CORNERS:-"ss_hot ff_cold ff_hot_low ss_cold_high ff_rc_high ss_rc_low"}
BENCHES=${CROSSINGS_BENCHES:-"ac stb power qfg offset_nominal pd wake"}
DEFS=()
DEFTEXT=""
while [ $# -gt 0 ]; do
  case "$1" in
    -D) DEFS+=(-D "$2"); DEFTEXT="${DEFTEXT:+$DEFTEXT }$2"; shift 2 ;;
    *) echo "crossings.sh: unknown argument $1 (only -D NAME=VALUE)" >&2; exit 2 ;;
  esac
done

COMMIT=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
if [ -n "$(git status --porcelain --untracked-files=no 2>/dev/null)" ]; then
  COMMIT="$COMMIT with uncommitted changes"
fi

mkdir -p "$OUT"
for c in $CORNERS; do
  echo "== $c: $BENCHES"
  rc=0
  # shellcheck disable=SC2086
  signoff sim tools/crossings.toml $BENCHES --corner "$c" --samples 0 -j "$JOBS" "${DEFS[@]}" \
    --out "$OUT/$c" > "$OUT/$c.log" 2>&1 || rc=$?
  echo "$rc" > "$OUT/$c.rc"
  grep -E '^row ' "$OUT/$c.log" || true
done

# shellcheck disable=SC2086
python3 tools/crossings.py --runs "$OUT" --doc doc/corners.md --commit "$COMMIT" \
  --defs "$DEFTEXT" $CORNERS
