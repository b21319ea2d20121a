#!/bin/sh
cd "$1" && ls *.cir | xargs -P 4 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'
