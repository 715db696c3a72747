#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  test_control from RTL to GDS, then timing and DRC
# ----------------------------------------------------------------------------

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
    work=$root/build/flow
fi

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp

rules=$PDK_ROOT/sky130A/libs.tech/openlane
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work")
results=$work/results/sky130hd/test_control/base

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# Only the flow's own folders are cleared, never the folder itself.
[[ $work != "$root/flow" ]] || fail "SIGNOFF_DIR must not be the project's root"
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results check flow.log
mkdir check

"${orfs[@]}" > flow.log 2>&1 || fail "ORFS failed, see $work/flow.log"
for file in 6_final.odb 6_final.gds; do
    [[ -s $results/$file ]] || fail "ORFS left no $file"
done

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

make_variable() {
    "${orfs[@]}" "print-$1" 2> /dev/null | sed -n "s/^$1: //p"
}

# Name, Liberty and OpenRCX rules of each corner, with the kit's max RC at
# the slow corner and its min RC at the fast one
corners=(
    "slow SLOW_LIB_FILES rules.openrcx.sky130A.max.calibre"
    "fast FAST_LIB_FILES rules.openrcx.sky130A.min.calibre"
)

setups=()
holds=()
for corner in "${corners[@]}"; do
    read -r name variable rule_file <<< "$corner"
    libraries=$(make_variable "$variable")
    [[ -n $libraries ]] || fail "config.mk gives no $variable"

    TIMING_LIBERTY=$libraries TIMING_RULES=$rules/$rule_file \
    TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_OUT=$work/check/$name \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "check/$name.log" 2>&1 \
        || fail "timing at $name failed, see $work/check/$name.log"

    [[ -s check/$name.slack ]] || fail "timing at $name wrote no slack"
    corner_setup=$(awk '$1 == "setup" { print $2 }' "check/$name.slack")
    corner_hold=$(awk '$1 == "hold" { print $2 }' "check/$name.slack")
    [[ $corner_setup =~ $number && $corner_hold =~ $number ]] || fail "no slack read at $name"
    setups+=("$corner_setup")
    holds+=("$corner_hold")
done

least() {
    printf '%s\n' "$@" | awk 'NR == 1 || $1 < value { value = $1 } END { print value }'
}
setup=$(least "${setups[@]}")
hold=$(least "${holds[@]}")

# ----------------------------------------------------------------------------
# Routing DRC and antennas
# ----------------------------------------------------------------------------

CHECK_ODB=$results/6_final.odb CHECK_OUT=$work/check/route \
    openroad -no_init -threads 1 -exit "$root/flow/route_check.tcl" > check/route.log 2>&1 \
    || fail "route check failed, see $work/check/route.log"

[[ -s check/route.count ]] || fail "route check wrote no counts"
drc=$(awk '$1 == "drc" { print $2 }' check/route.count)
antenna=$(awk '$1 == "antenna" { print $2 }' check/route.count)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

[[ $setup =~ $number && $hold =~ $number ]] || fail "no slack read"
[[ $drc =~ ^[0-9]+$ ]] || fail "no DRC count read"
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count read"

printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
printf 'violations = %d\n' "$((drc + antenna))"
