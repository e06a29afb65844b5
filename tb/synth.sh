#!/bin/sh
cd "$(dirname "$0")/.." || exit 1

sources="rtl/domcap_pkg.sv rtl/synchroniser.sv rtl/reset_synchroniser.sv rtl/tx_lane.sv
         rtl/tx_logic.sv rtl/level_search.sv rtl/deskew_search.sv rtl/rx_lane.sv rtl/rx_engine.sv
         rtl/clock_monitor.sv rtl/rx_sequencer.sv rtl/rx_registers.sv rtl/rx_logic.sv"
# a latch or a flop without its asynchronous reset fails the top
forbidden='t:$_DLATCH* t:$_SR_* t:$_DFF_N_ t:$_DFF_P_ t:$_DFFE_NN_ t:$_DFFE_NP_ t:$_DFFE_PN_
           t:$_DFFE_PP_ t:$_SDFF* t:$_SDFFE* t:$_SDFFCE* t:$_DFFSR*'
log_dir=${1:-build/synth}
mkdir -p "$log_dir" || exit 1

failures=0
# generic gates without synth's optimisation loops, which took four times as long; opt_dff gives
# the flops their resets and enables as synth does
for top in tx_logic rx_logic; do
  if ! yosys -q -l "$log_dir/$top.log" -p "
      read_slang -D SYNTHESIS $(echo $sources) --top $top
      hierarchy -check -top $top
      proc
      flatten
      opt_expr
      opt_clean
      opt_dff
      check -assert
      memory
      techmap
      select -assert-none $(echo $forbidden)
      tee -o $log_dir/$top.stat stat" >/dev/null 2>&1; then
    echo "FAIL $top, see $log_dir/$top.log"
    failures=$((failures + 1))
  fi
done
echo "synthesis_failures = $failures"
[ "$failures" -eq 0 ]
