#!/bin/sh
# Scratch configuration for the loop offset study: iv_sky130 with iv_loop
# taken from a candidate netlist and the loop_offset bench added.
# usage: [CORNERS='"tt_85", "ff_85"'] sh design/studies/loop_offset/make_config.sh NAME CANDIDATE.spice
set -e
name=$1
candidate=$2
out=build/study_loop/$name.toml
corners=${CORNERS:-'"tt_27"'}
mkdir -p build/study_loop

# one run name for every candidate, so that all runs land in build/signoff/study_loop.sim.*
sed '1s/^include = .*/&\nname = "study_loop"/' signoff/iv_sky130.toml |
  sed "s|^schematic = \"design/iv/sky130/iv_loop.spice\"|schematic = \"$candidate\"|" > "$out"
grep -q "schematic = \"$candidate\"" "$out"

cat >> "$out" <<ROWS

[[bench]]
name = "loop_offset"
deck = "design/studies/loop_offset/loop_offset.sp"

[[spec]]
name = "loop_offset_study"
figure = "loop_offset.vos_mv"
cell = "iv_loop"
max = 10
unit = "mV"
samples = 40
corners = [$corners]
statistic = "sigma"
stretch = true
reason = "the study reads the offset's sigma over the seeds that signoff draws, at the typical corner unless CORNERS names others"
about = "sigma of the DC-loop OTA's input offset with its output at 1.3 V, study copy"
ROWS
echo "$out"
