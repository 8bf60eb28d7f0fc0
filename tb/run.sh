#!/bin/sh
# Run the control logic's benches in Icarus: bench or reset, into a build folder.
set -eu

mode=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${2:-$root/build/work/ctrl}

case $mode in
  bench|reset) ;;
  *) echo "usage: tb/run.sh bench|reset [build folder]" >&2; exit 2 ;;
esac

for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

mkdir -p "$out"

# simulate TOP NAME FILE...
simulate() {
  top=$1
  name=$2
  shift 2
  iverilog -g2012 -o "$out/$name.vvp" -s $top "$@"
  vvp -n "$out/$name.vvp" | tee "$out/$name.log"
}

# A missing or repeated result line fails the run.
# result NAME PATTERN
result() {
  count=$(grep -c "^$2[0-9][0-9]*\$" "$out/$1.log" || true)
  if [ "$count" -ne 1 ]; then
    echo "$1 printed $count '$2' lines" >&2
    exit 1
  fi
  sed -n "s/^$2\([0-9][0-9]*\)\$/\1/p" "$out/$1.log"
}

# The RTL has no timescale of its own and takes the model's, so the model goes first.
rtl="$root/tb/sky130_fd_sc_hd__dlclkp_4.v $root/rtl/monoloop_ctrl.sv"

case $mode in
  bench)
    simulate monoloop_ctrl_tb monoloop_ctrl_tb -Wall -Wno-timescale $rtl "$root/tb/monoloop_ctrl_tb.sv"
    result monoloop_ctrl_tb "failures = " >/dev/null
    ;;

  reset)
    simulate monoloop_ctrl_reset monoloop_ctrl_reset -Wall -Wno-timescale $rtl "$root/tb/monoloop_ctrl_reset.sv"

    # The same test on the committed netlist of kit cells, whose flip-flops
    # clear on the level of their reset
    kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    for file in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$root/circuits/monoloop_ctrl.spice"; do
      [ -f "$file" ] || { echo "$file is missing" >&2; exit 1; }
    done
    python3 "$root/tb/spice_to_verilog.py" "$root/circuits/monoloop_ctrl.spice" "$out/monoloop_ctrl_cells.v"
    simulate monoloop_ctrl_reset monoloop_ctrl_reset_cells -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
      "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$out/monoloop_ctrl_cells.v" \
      "$root/tb/monoloop_ctrl_reset.sv"

    from_rtl=$(result monoloop_ctrl_reset "unknown outputs: ")
    from_cells=$(result monoloop_ctrl_reset_cells "unknown outputs: ")
    echo "RTL: $from_rtl unknown outputs, kit cells: $from_cells unknown outputs"
    echo "unknown_outputs = $((from_rtl + from_cells))"
    ;;
esac
