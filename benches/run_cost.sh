#!/bin/sh
# ------------------------------------------------------------------------------------------
# run_cost.sh  cost figures of one ngspice run
# ------------------------------------------------------------------------------------------
# Called from a deck's control block as `shell sh run_cost.sh PID`, after `rusage all >
# rusage.txt` in the run's folder. ngspice mangles '=' in its own shell lines, hence a file.
set -eu
pid="$1"
[ -s rusage.txt ] || { echo "run_cost.sh: no rusage.txt" >&2; exit 1; }
sed -n -e 's/^Transient timepoints = /tran_points = /p' \
       -e 's/^Transient iterations = /tran_iterations = /p' \
       -e 's/^Transient load time = /tran_load_s = /p' rusage.txt
echo "run_time_s = $(ps -o etimes= -p "$pid" | tr -d ' ')"
echo "cpu_s = $(ps -o times= -p "$pid" | tr -d ' ')"
