#!/bin/sh
# sh layout/build.sh          the sensor cell's GDS (build/gds/sensor_cell.gds)
# sh layout/build.sh plate    also its extraction and the bench include build/plate.inc
set -e
cd "$(dirname "$0")/.."
python3 layout/plate_shield.py -o build/plate/plate_shield.gds
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/sensor_cell.tcl

if [ "${1:-}" = plate ]; then
    signoff extract signoff/sensor_cell.toml sensor_cell
    python3 layout/plate_inc.py build/extracted/sensor_cell.spice build/plate.inc --island y
fi
