#!/bin/sh
# Run the loop_offset bench on an iv_loop candidate through signoff sim, keep the
# run folders and print the figures.
# usage: sh design/studies/loop_offset/run_study.sh NAME CANDIDATE.spice mc|corners [SIGNOFF OPTIONS]
set -e
name=$1
candidate=$2
mode=$3
shift 3
config=$(sh design/studies/loop_offset/make_config.sh "$name" "$candidate")
case $mode in
  mc) options="--samples 40" ;;
  corners) options="--samples 0" ;;
  *) echo "run_study: mode is mc or corners" >&2; exit 2 ;;
esac

# signoff empties its sim folder on every run, so each run is copied out
rm -rf build/signoff/study_loop.sim.loop_offset
signoff sim "$config" loop_offset --schematic $options -j ${JOBS:-3} "$@" > "build/study_loop/$name.$mode.log" 2>&1 || true
if [ ! -d build/signoff/study_loop.sim.loop_offset/spec/loop_offset ]; then
  cat "build/study_loop/$name.$mode.log" >&2
  exit 1
fi
kept=build/study_loop/runs/$name.$mode
rm -rf "$kept"
mkdir -p build/study_loop/runs
cp -r build/signoff/study_loop.sim.loop_offset/spec/loop_offset "$kept"
python3 design/studies/loop_offset/summary.py "$kept"
