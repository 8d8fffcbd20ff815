#!/usr/bin/env bash
# Before `make test` (.ci/run calls this): every external tool and kit path
# the project uses is here. A tool that a Debian 13 package provides is
# installed from it if missing (as root: `apt-get update` once, then
# `apt-get install -y PACKAGE...`, log in build/ci/apt.log). What comes only
# with the `chip` machine (Magic, OpenROAD, OpenSTA, python3.11 under pyenv,
# $PYTHON_EXE, the IHP SG13G2 kit, the OpenROAD flow scripts) and
# ../shared/refs is not installed: this stops at once with one line naming
# what is missing (exit 1). All present: one line, exit 0.
#   bash .ci/tools.sh --list   prints what is checked, one a line, checks
#                              nothing (tests/test_ci_tools.py compares it
#                              with the tools and paths the code uses)
#
# tool        Debian 13 package   used by
# ngspice     ngspice             characterize/sim.py (Debian's 44.2 ran the
#                                 kit's OSDI models: same operating point as
#                                 the machine's ngspice-45)
# klayout     klayout             the kit's run_drc.py/run_lvs.py (they run
#                                 `klayout -b`), block/merge.py
# iverilog    iverilog            checks/verilog_tb.py
# vvp         iverilog            checks/verilog_tb.py
# taskset     util-linux          Makefile (stage-report)
# make        make                .ci/run
# bash, sh    bash, dash          .ci/run, tests
# magic       - (none in Debian 13)  checks/extract.py
# openroad    - (none in Debian)     block/pnr.py
# sta         - (Debian's opensta 0~20191111 is OpenSTA of 2019: it knows no
#               `report_worst_slack -max` nor `all_inputs -no_clocks`, which
#               block/timing.py runs)   block/timing.py, liberty and kit tests
# python3.11  - (Debian 13 has 3.13; pyenv on the chip machine)  Makefile
# Package names checked with `apt-cache policy NAME` on a chip machine
# (Debian 13) after `apt-get update`. Yosys and Netgen are not used.
set -uo pipefail
src=${BASH_SOURCE[0]}
[[ $src == */* ]] || src=./$src
cd "${src%/*}/.." || exit 1

# The same defaults as src/ebcml/tech.py and src/ebcml/block/pnr.py.
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
KIT=$PDK_ROOT/ihp-sg13g2
PLATFORM=$FLOW_HOME/platforms/ihp-sg13g2

# tool:Debian package ("-": only with the chip machine)
TOOLS=(magic:- openroad:- sta:- python3.11:-
       ngspice:ngspice klayout:klayout iverilog:iverilog vvp:iverilog
       taskset:util-linux make:make bash:bash sh:dash)

# The kit's and the flow's files the code reads, each with its reader.
PATHS=(
  "$KIT"                                                 # tech.KIT
  "$KIT/libs.tech/klayout/tech/drc/run_drc.py"           # checks/kit.py
  "$KIT/libs.tech/klayout/tech/lvs/run_lvs.py"           # checks/kit.py
  "$KIT/libs.tech/klayout/tech/sg13g2.lyp"               # views/picture.py
  "$KIT/libs.tech/magic/ihp-sg13g2.magicrc"              # checks/extract.py
  "$KIT/libs.tech/ngspice/.spiceinit"                    # characterize/sim.py
  "$KIT/libs.tech/ngspice/osdi/psp103.osdi"              # loaded by .spiceinit
  "$KIT/libs.tech/ngspice/osdi/psp103_nqs.osdi"          # loaded by .spiceinit
  "$KIT/libs.tech/ngspice/osdi/r3_cmc.osdi"              # loaded by .spiceinit
  "$KIT/libs.tech/ngspice/osdi/mosvar.osdi"              # loaded by .spiceinit
  "$KIT/libs.tech/ngspice/models/cornerMOSlv.lib"        # characterize/sim.py
  "$KIT/libs.tech/ngspice/models/cornerRES.lib"          # characterize/sim.py
  "$KIT/libs.tech/ngspice/models/cornerHBT.lib"          # tests/test_release.py
  "$KIT/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"      # characterize/montecarlo.py
  "$KIT/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"  # tech.py (MC draws)
  "$KIT/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"  # checks/kit_copy.py
  "$KIT/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib"   # tech.KIT_LIBERTY
  "$KIT/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p35V_125C.lib"
  "$KIT/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p65V_m40C.lib"
  "$PLATFORM/lef/sg13g2_tech.lef"                        # block/pnr.py
  "$PLATFORM/sg13g2.lyt"                                 # block/merge.py
  "$PLATFORM/sg13g2.map"                                 # block/merge.py
  "$FLOW_HOME/util/generate_klayout_tech.py"             # block/merge.py
  "$FLOW_HOME/util/def2stream.py"                        # block/merge.py
)
REFS=../shared/refs                                      # Makefile (refs)
# $PYTHON_EXE runs the kit's decks, which import klayout.db.
PYTHON_MODULE=klayout.db

if [[ ${1-} == --list ]]; then
  for t in "${TOOLS[@]}"; do echo "tool ${t%%:*} ${t#*:}"; done
  echo "python $PYTHON_EXE $PYTHON_MODULE"
  for p in "${PATHS[@]}"; do echo "path $p"; done
  echo "dir $REFS"
  exit 0
fi

stop() { echo "ci tools: missing $*" >&2; exit 1; }

# What only the chip machine brings: stop at the first that is not here.
for t in "${TOOLS[@]}"; do
  name=${t%%:*}
  [[ ${t#*:} == - ]] || continue
  command -v "$name" >/dev/null || stop "$name (not on PATH; it comes with the chip machine, no Debian 13 package)"
done
# pyenv's shim is on PATH even where its Python is not installed: run it.
python3.11 -c 'import ensurepip, venv' >/dev/null 2>&1 ||
  stop "python3.11 (its shim does not run a Python 3.11 with venv; it comes with the chip machine)"
[[ -x $PYTHON_EXE ]] || stop "PYTHON_EXE $PYTHON_EXE (the kit decks' Python; it comes with the chip machine)"
"$PYTHON_EXE" -c "import $PYTHON_MODULE" >/dev/null 2>&1 ||
  stop "$PYTHON_MODULE in PYTHON_EXE $PYTHON_EXE (the kit decks import it; it comes with the chip machine)"
for p in "${PATHS[@]}"; do
  [[ -e $p ]] && continue
  [[ $p == "$KIT"* ]] && stop "$p (the IHP SG13G2 kit, PDK_ROOT=$PDK_ROOT; it comes with the chip machine)"
  stop "$p (the OpenROAD flow scripts, FLOW_HOME=$FLOW_HOME; they come with the chip machine)"
done
compgen -G "$REFS/*" >/dev/null || stop "$REFS (the reference documents, beside the clone; make refs copies them)"

# What Debian provides: install what is missing, then look again.
tools=() pkgs=()
for t in "${TOOLS[@]}"; do
  name=${t%%:*} pkg=${t#*:}
  [[ $pkg == - ]] && continue
  command -v "$name" >/dev/null && continue
  tools+=("$name")
  [[ " ${pkgs[*]-} " == *" $pkg "* ]] || pkgs+=("$pkg")
done
if ((${#tools[@]})); then
  what="${tools[*]} (Debian package ${pkgs[*]})"
  ((EUID == 0)) || stop "$what: installing it needs root"
  mkdir -p build/ci
  log=build/ci/apt.log
  { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y "${pkgs[@]}"; } \
    </dev/null >"$log" 2>&1 || stop "$what: apt-get install -y ${pkgs[*]} failed, see $log"
  hash -r
  for name in "${tools[@]}"; do
    command -v "$name" >/dev/null || stop "$name: not on PATH after apt-get install -y ${pkgs[*]}, see $log"
  done
  echo "ci tools: installed ${pkgs[*]} from Debian for ${tools[*]}"
fi
echo "ci tools: ${#TOOLS[@]} tools, PYTHON_EXE with $PYTHON_MODULE, ${#PATHS[@]} kit and flow paths, $REFS: present"
