#!/bin/sh
set -eu

flow=$(dirname "$0")
out=build/sta

fail() {
  echo "sta: $1" >&2
  exit 1
}

[ $# -gt 0 ] || fail "no RTL sources given"
export LOGIC="$*"
export LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export STA_DIR=$out
[ -f "$LIBERTY" ] || fail "no Liberty file $LIBERTY"

# ABC hangs when TERM is unset or dumb, as under CI, and TMPDIR is a long
# path, so its scratch files go to /tmp.
export TMPDIR=/tmp

rm -rf $out
mkdir -p $out

# SYNTHESIS
yosys -c "$flow/synth.tcl" > $out/synth.log 2>&1 || fail "synthesis failed, see $out/synth.log"
echo "== cells of bayfrac_logic at ss, 100 C, 1.60 V"
grep -A1 'Chip area' $out/cells.txt

# TIMING
# Any warning from OpenSTA, such as an unclocked flop or an unconstrained
# port found by check_setup, fails the target, because the slack would not
# cover the whole logic.
sta -no_init -no_splash -exit "$flow/sta.tcl" > $out/sta.log 2>&1 || fail "OpenSTA failed, see $out/sta.log"
if grep -E '^(Warning|Error)' $out/sta.log; then
  fail "OpenSTA warned, see $out/sta.log"
fi
echo "== worst setup paths"
cat $out/timing.rpt

# FIGURES
${PYTHON:-python3} "$flow/sta_report.py" $out/timing.rpt > $out/figures.txt || fail "no figures from $out/timing.rpt"
echo "== figures"
cat $out/figures.txt
