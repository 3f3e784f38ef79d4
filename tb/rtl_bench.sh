#!/bin/sh
# rtl: the controller's command bench (signoff bench 'rtl', no corners)
set -e
make -s rtl >&2
out=$(build/rtl/Vtb_ash_ctrl) || { echo "$out" >&2; echo "controller bench failed to run" >&2; exit 1; }
echo "$out" | grep '^FAIL' | head -40 >&2 || true
failures=$(echo "$out" | sed -n 's/^failures = \([0-9]*\)$/\1/p')
codes=$(echo "$out" | sed -n 's/^codes_checked = \([0-9]*\)$/\1/p')
rst=$(vvp -n build/rtl/tb_reset) || { echo "$rst" >&2; echo "reset test failed to run" >&2; exit 1; }
unknowns=$(echo "$rst" | sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p')
if [ -z "$failures" ] || [ -z "$codes" ] || [ -z "$unknowns" ]; then
  echo "a figure is missing from the bench output" >&2
  exit 1
fi
# every run's figures present
for f in r8_err_sum_swap_cds_lsb r8_err_sum_no_swap_cds_lsb pair_end_failures \
         pair_err_max_a2_c102 pair_err_max_a2_c098 \
         tm_eq_dcode_abs_mean_r tm_eq_dcode_abs_mean_s tm_against_b9_against \
         tm_c1006_dcode_abs_mean_r tm_c1006_dcode_abs_mean_s \
         tm_c0994_dcode_abs_mean_r tm_c0994_dcode_abs_mean_s; do
  echo "$out" | grep -q "^$f = " || { echo "$f missing from the bench output" >&2; exit 1; }
done
echo "$out" | grep -E '^(r8_|pair|tm_)'
echo "failures = $failures"
echo "codes_checked = $codes"
echo "reset_unknowns = $unknowns"
