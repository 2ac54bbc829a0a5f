#!/bin/sh
# caecol setup margin, one sample
# An argument of 112 runs the 112-pixel column (cells/column112.spice, bench/setup_margin112.sp).
set -eu
pixels=${1:-}
root=$(pwd)
cd "$SIGNOFF_DIR"
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .spiceinit
echo "set num_threads=1" >> .spiceinit
code=${SIGNOFF_DSEL:-1}

# write a deck with the sample's models and cells
# The column level includes its leaf cells by file, which would replace the netlist of this sample
# (the extracted pixel array among them), so its include lines are dropped here.
write_deck() {
    head -n 1 "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if [ "$2" = column ]; then
        echo ".include $root/bench/spad.spice"
        grep -v '^\.include' "$root/cells/column$pixels.spice"
        grep -v '^\.include' "$root/bench/column${pixels}_bench.inc"
    fi
    tail -n +2 "$1" | grep -v "column${pixels}_bench.inc" | sed "s|\\\$ROOT|$root|g"
    echo ".param dsel=$code"
    echo ".end"
}

# run a deck, and fail on any error ngspice reports
simulate() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { tail -n 20 "$1.log"; exit 1; }
    if grep -Eiq 'error|too small|aborted' "$1.log"; then
        grep -Ei 'error|too small|aborted' "$1.log" | head -n 5
        exit 1
    fi
}

# run the column event, then the register search
echo "setup margin: column event at code $code, corner $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}"
write_deck "$root/bench/setup_margin$pixels.sp" column > column.sp
simulate column
echo "setup margin: register setup search"
write_deck "$root/bench/setup_search.sp" search > search.sp
simulate search

# measure both
cd "$root"
if [ -n "$pixels" ]; then
    python3 -m caecol.setup112 "$SIGNOFF_DIR/setup.dat" --search "$SIGNOFF_DIR/search.dat"
else
    python3 -m caecol.measure setup "$SIGNOFF_DIR/setup.dat" --search "$SIGNOFF_DIR/search.dat"
fi
