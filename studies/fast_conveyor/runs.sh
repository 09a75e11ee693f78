#!/bin/sh
# Every figure of the README, in the order it was run; results go to /tmp/fast_conveyor/final
set -e
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
out=/tmp/fast_conveyor/final
mkdir -p $out
track="track_copy_w=1 track_copy_l=2.5 track_diode_w=0.3"
half="output_l=10 sink_w=1 sink_l=20"
recommended="$track track_w=0.75 $half capacitance=5e-12 resistance=12e6"

python3 loop.py --set $recommended --idle --save $out/recommended.json > $out/recommended.txt
python3 headroom.py --set $recommended > $out/headroom.txt
python3 headroom.py --set $recommended --rails 1.1 1.125 1.15 > $out/pullup.txt
python3 loop.py --set $recommended --break-at input --survey 5:12 > $out/recommended_input.txt
python3 loop.py --survey 5:1 5:1.5 5:2 5:2.5 5:3 7.5:1 7.5:1.5 7.5:2 7.5:2.5 7.5:3 10:1 10:1.25 10:1.5 10:2 10:2.5 10:3 \
    12.5:1 12.5:1.25 12.5:1.5 12.5:2 12.5:2.5 12.5:3 15:0.8 15:1 15:1.25 15:1.5 15:2 15:2.5 15:3 > $out/survey.txt
python3 loop.py --set capacitance=15e-12 resistance=1e6 --idle --save $out/fixed.json > $out/fixed.txt
python3 headroom.py --set capacitance=15e-12 resistance=1e6 > $out/headroom_fixed.txt
python3 loop.py --set $track track_w=0.75 --survey 10:3 15:3 10:5 7.5:5 7.5:7 5:8 5:12 > $out/track.txt
python3 loop.py --set $half --survey 7.5:2 7.5:2.5 5:3 > $out/half.txt
python3 loop.py --set $track track_w=0.5 $half --survey 4:14 5:10 5:12 6:10 > $out/half_track.txt
python3 loop.py --break-at input --set bridge=1e-12 --survey 10:1.5 15:1 > $out/bridge.txt

# the zero's own loop (gate, copy, shunt, output) lies inside the input break
for width in 0.5 0.75 1; do
    for where in follower input; do
        python3 loop.py --set $track track_w=$width $half --break-at $where --survey 5:12 >> $out/breaks.txt
    done
done
