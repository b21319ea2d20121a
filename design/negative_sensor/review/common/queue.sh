#!/bin/sh
cd "$(dirname "$0")"
while pgrep -f "run.sh ../r22_tlp_capwells" > /dev/null; do sleep 20; done
for d in r23_capwells_robust r27_coupling_capwells r26_rest_capwells r25_powerup_capwells r24_sequence_capwells; do
    ./run.sh ../$d
done
