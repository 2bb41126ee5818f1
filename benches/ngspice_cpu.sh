#!/bin/sh
# =====================================================================================================
# ngspice_cpu.sh NAME: the run record of a deck bench, called from its .control section by `shell`
# =====================================================================================================
# Writes NAME_run.txt in the current folder: the CPU time (user + system) that the ngspice process
# running the deck (the nearest ancestor named ngspice) has used so far, for the CI times document.
# It prints nothing, so the bench's output holds only its figures.
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
    awk -v hz="$(getconf CLK_TCK)" -v n="$1" \
      '{printf "deck %s, ngspice pid %s; %.2f CPU-minutes (user+sys)\n", n, $1, ($14 + $15) / hz / 60}' \
      /proc/"$pid"/stat > "$1_run.txt"
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
echo "deck $1: no ngspice process above this shell; CPU not recorded" > "$1_run.txt"
