#!/bin/bash
# Runs the named deck folders in build/review_architecture, six at a time.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
out=$(cd "$here/../../../.." && pwd)/build/review_architecture

one() {
  name=$1
  mkdir -p "$out/$name"
  cp "$here/$name/run.sp" "$here/$name/cells.spice" "$out/$name/"
  cp /opt/pdk/sky130A/libs.tech/combined/spinit "$out/$name/.spiceinit"
  cd "$out/$name"
  start=$(date +%s)
  status=0
  timeout 1800 taskset -c 2-7 ngspice -b run.sp >run.log 2>&1 || status=$?
  echo "$name exit $status after $(( $(date +%s) - start )) s"
}

export here out
export -f one
printf '%s\n' "$@" | xargs -P 6 -I{} bash -c 'one {}'
