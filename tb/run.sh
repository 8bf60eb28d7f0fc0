#!/bin/sh
# Run the control logic's benches in Icarus: bench or reset, into a build folder.
set -eu

mode=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${2:-$root/build/work/ctrl}

case $mode in
  bench) top=monoloop_ctrl_tb;    source=$root/tb/monoloop_ctrl_tb.sv;    figure=failures ;;
  reset) top=monoloop_ctrl_reset; source=$root/tb/monoloop_ctrl_reset.sv; figure=unknown_outputs ;;
  *) echo "usage: tb/run.sh bench|reset [build folder]" >&2; exit 2 ;;
esac

for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

mkdir -p "$out"

# The RTL has no timescale of its own and takes the model's, so the model goes first.
iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s $top \
  "$root/tb/sky130_fd_sc_hd__dlclkp_4.v" "$root/rtl/monoloop_ctrl.sv" "$source"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

# A missing or repeated figure line fails the run.
count=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$top.log" || true)
if [ "$count" -ne 1 ]; then
  echo "$top printed $count '$figure' lines" >&2
  exit 1
fi
