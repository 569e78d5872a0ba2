#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  stock OpenROAD flow and sign-off timing of copsteer_logic
# ------------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
  WORK_HOME="$PWD/$work" FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log"; echo "the flow failed, log in $work/flow.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Timing, area and power, one corner a session
# ------------------------------------------------------------------------------

liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export STA_ODB=$work/results/ihp-sg13g2/copsteer_logic/base/6_final.odb
export STA_SDC=flow/copsteer_logic.sdc
export STA_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules

timing() {
  STA_CORNER=$1 STA_LIBERTY=$liberty/$2 STA_RC_FACTOR=$3 \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$1.log" 2>&1 \
    || { tail -20 "$work/sta_$1.log"; echo "timing at $1 failed" >&2; exit 1; }
}

timing slow sg13g2_stdcell_slow_1p08V_125C.lib 1.1
timing fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.9
timing typ  sg13g2_stdcell_typ_1p20V_25C.lib   1.0

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -m flow.figures "$work"
