#!/usr/bin/env bash
# Turn one sign-off step's tool output into measure.tsv and a pass/fail line.
# (LVS is read by `wbr lvs-result`, the guard ring by `wbr guard`, the OSC_ON shield by
# `wbr osc_shield`.)
# usage: result.sh STEP RUN BLOCK
set -euo pipefail
step=$1 run=$2 block=$3
dir=$run/$step
case $step in
  drc_magic)
    n=$(awk '/^DRC_COUNT/{print $2}' "$dir/drc_magic.rpt" 2>/dev/null || true)
    [ -n "$n" ] || n=nan
    printf '%s.drc_magic\tlayout\t%s\n' "$block" "$n" > "$dir/measure.tsv"
    [ "$n" = 0 ] && v=PASS || v=FAIL
    echo "$v  Magic DRC drc(full): $n error boxes"
    [ "$n" != 0 ] && sed 's/ :: .*//' "$dir/drc_magic.rpt" | grep -v DRC_COUNT | sort | uniq -c | sed 's/^/      /' || true ;;
  drc_klayout)
    # no report (the deck did not finish) is a failure, not zero items
    if [ -s "$dir/drc.lyrdb" ] && grep -q '</report-database>' "$dir/drc.lyrdb"; then
      n=$(grep -c '<item>' "$dir/drc.lyrdb" || true)
    else
      n=nan
    fi
    printf '%s.drc_klayout\tlayout\t%s\n' "$block" "$n" > "$dir/measure.tsv"
    [ "$n" = 0 ] && v=PASS || v=FAIL
    echo "$v  KLayout sky130A_mr.drc (feol beol offgrid floating_met): $n items"
    if [ "$n" != 0 ]; then
      grep -o '<category>[^<]*</category>' "$dir/drc.lyrdb" | sed -n '/item/!p' | sort | uniq -c | sed 's/^/      /' | head -20 || true
    fi ;;
  pex)
    # one extraction a style (pex/styles.tsv: folder and Magic style a line), each labelled
    # rc_<folder>; the style Magic reports it used must be the one asked for
    : > "$dir/measure.tsv"
    while read -r sub style; do
      f=$dir/$sub/$block.pex.spice
      nc=$(grep -c '^C' "$f" 2>/dev/null || true); nr=$(grep -c '^R' "$f" 2>/dev/null || true)
      used=$(sed -n 's/^The current style is "\(.*\)"\.$/\1/p' "$dir/$sub/magic.log" 2>/dev/null | tail -1)
      ok=0; [ -s "$f" ] && [ "${nc:-0}" -gt 0 ] && [ "$used" = "$style" ] && ok=1
      printf '%s.pex\trc_%s\t%s\n' "$block" "$sub" "$ok" >> "$dir/measure.tsv"
      [ $ok = 1 ] && v=PASS || v=FAIL
      echo "$v  Magic RC extraction, style ${used:-?} (asked $style): ${nc:-0} capacitors, ${nr:-0} resistors"
    done < "$dir/styles.tsv" ;;
esac
