#!/bin/sh
# run_corner.sh DECK [CORNER ...] -- run a tests/cases deck at the project's corners.
# The deck holds its tt lines between '*<corner>' and '*</corner>'; this script puts the
# corner's lines in their place, in a copy under $RUN_DIR (default /tmp/$USER/tb), and
# runs ngspice there, single-threaded. Corners: tt ss_hot ss_cold ff_hot (default: all).
# Exit status: non-zero if ngspice fails or the deck's summary line reports a failure.
set -eu
deck=$(realpath "$1"); shift
[ $# -gt 0 ] || set -- tt ss_hot ss_cold ff_hot
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
dir=${RUN_DIR:-/tmp/${USER:-$(id -un)}/tb}
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
echo "set num_threads=1" >> "$dir/.spiceinit"
here=$(dirname "$deck"); name=$(basename "$deck" .sp); status=0
for c in "$@"; do
  case $c in
    tt)      mos=mos_tt; rc=typ; t=27;  v=3.3; vd=1.2 ;;
    ss_hot)  mos=mos_ss; rc=wcs; t=85;  v=3.0; vd=1.08 ;;
    ss_cold) mos=mos_ss; rc=wcs; t=-40; v=3.0; vd=1.08 ;;
    ff_hot)  mos=mos_ff; rc=bcs; t=85;  v=3.6; vd=1.32 ;;
    *) echo "unknown corner $c" >&2; exit 2 ;;
  esac
  out="$dir/${name}_$c.sp"
  awk -v mos=$mos -v rc=$rc -v t=$t -v v=$v -v vd=$vd -v here="$here" '
    /^\*<corner>/  { print; skip=1
                     print ".lib cornerMOShv.lib " mos; print ".lib cornerMOSlv.lib " mos
                     print ".lib cornerRES.lib res_" rc; print ".lib cornerCAP.lib cap_" rc
                     print ".temp " t; print ".param vdd_v=" v " vddd_v=" vd " temp_c=" t
                     print ".csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}"; next }
    /^\*<\/corner>/ { skip=0 }
    skip { next }
    /^\.include[ \t]+\.\.?\// { print $1 " " here "/" $2; next }
    { print }' "$deck" > "$out"
  echo "### $name @ $c"
  if ! (cd "$dir" && ngspice -b "$out" > "$dir/${name}_$c.log" 2>&1); then
    echo "ngspice failed, see $dir/${name}_$c.log"; status=1; continue
  fi
  grep -E '^[A-Za-z_][A-Za-z0-9_]* += |^tb_' "$dir/${name}_$c.log" || true
  grep -qE "^$name: [0-9]+ passed, 0 failed" "$dir/${name}_$c.log" || status=1
done
exit $status
