#!/bin/sh
# Builds the sensor cell's GDS into build/ from a clean clone.
set -e
cd "$(dirname "$0")/.."
python3 layout/plate_shield.py -o build/plate/plate_shield.gds
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/sensor_cell.tcl
