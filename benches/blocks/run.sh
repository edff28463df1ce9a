#!/usr/bin/env bash
# Runs one block bench (a plain ngspice deck under benches/blocks/) at one named corner, in its own run folder
# under build/blocks/CORNER/DECK/. Corners: the four of the locked table (with their resistor and MIM corners, as
# signoff gives them) and the crossings that the specification's ranges allow (doc/crossings.md): fast and hot at
# low supply, NMOS against PMOS at 1.71 V and both temperatures, and the passive corners against the transistors.
# The header loads the kit's combined models, section by section, for the corner's process, resistor and
# capacitor corners, sets .temp and the parameter vdd; the deck includes the circuits it needs from circuits/ by
# $ROOT-relative paths.
# Usage: benches/blocks/run.sh CORNER DECK.sp   (SEED=N draws one mismatch sample from the kit's _mm section)
set -euo pipefail
corner=${1:?corner: see the table below}; deck=${2:?deck}
root=$(cd "$(dirname "$0")/../.." && pwd)
#                    process vdd   temp res  cap
case $corner in
  tt)           set -- tt 1.80  27 nom  nom ;;
  ss_cold)      set -- ss 1.71 -20 high high ;;
  ss_hot)       set -- ss 1.71  85 high high ;;
  ff_hot)       set -- ff 1.89  85 low  low ;;
  ff_lowv_hot)  set -- ff 1.71  85 low  low ;;
  sf_cold)      set -- sf 1.71 -20 nom  nom ;;
  sf_hot)       set -- sf 1.71  85 nom  nom ;;
  fs_cold)      set -- fs 1.71 -20 nom  nom ;;
  fs_hot)       set -- fs 1.71  85 nom  nom ;;
  ss_cold_rcl)  set -- ss 1.71 -20 low  low ;;
  ff_hot_rch)   set -- ff 1.89  85 high high ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
proc=$1; vdd=$2; temp=$3; res=$4; cap=$5
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
lib=$PDK_ROOT/sky130A/libs.tech/combined
name=$(basename "$deck" .sp)
section=$proc
if [ -n "${SEED:-}" ]; then section=${proc}_mm; name=$name.seed$SEED; fi
dir=$root/build/blocks/$corner/$name
rm -rf "$dir"; mkdir -p "$dir"
# the kit's section for the process, with its resistor and capacitor parameter files set to the corner's
header=$(awk -v s="$section" '$1==".lib" && $2==s {on=1; next} $1==".endl" && $2==s {on=0} on' "$lib/sky130.lib.spice" |
  sed -e "s#parameters_res_nom#parameters_res_$res#; s#parameters_cap_nom#parameters_cap_$cap#" \
      -e "s#res_typical__cap_typical#res_${res/nom/typical}__cap_${cap/nom/typical}#" \
      -e "s#^\.include \(.*\)#.include $lib/\1#")
[ -n "$header" ] || { echo "run.sh: no section $section in the kit's library" >&2; exit 2; }
{
  echo "* $name at $corner ($proc, $vdd V, $temp C, res $res, cap $cap)"
  echo "$header"
  [ -n "${SEED:-}" ] && echo ".option seed=$SEED"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  sed -e '1d' -e "s#\$ROOT#$root#g" "$root/$deck"
} > "$dir/deck.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$dir/.spiceinit"
cd "$dir"
if ! ngspice -b deck.sp > run.log 2>&1; then
  echo "run.sh: ngspice failed on $deck at $corner; see $dir/run.log" >&2; tail -20 run.log >&2; exit 1
fi
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|^[A-Za-z_][A-Za-z0-9_]* *= *failed|meas.*failed' run.log; then
  echo "run.sh: $deck at $corner reported an error; see $dir/run.log" >&2
  grep -E '^(Error|ERROR)|Timestep too small|aborted|= *failed|meas.*failed' run.log | head >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
