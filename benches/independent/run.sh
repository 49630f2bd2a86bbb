#!/bin/sh
# Runs the independent deck line8_train.sp (written for this project apart from the runner's
# deck generator) on a netlist under test and takes its figures with analyse.py.
#   sh benches/independent/run.sh NETLIST CELL OUTDIR POINT VLP_NODE VCTRL PERIOD_NS VLP0 SETTLE JUDGE [SEED]
# POINT: <corner>_<temp> (sf_-40), or <corner>_mm_<temp> (sf_mm_-40: the kit's mismatch
# section of the corner) with SEED, the Monte Carlo sample's seed (.option seed, as the runner
# sets it). VLP_NODE: the duty loop's state node as named from the deck's top (xdut.duty.vlp
# for the extracted line). VLP0: its start (V), held and then released (line8_train.sp).
# SETTLE: the input periods before the first judged one (at least 24: the hold fades from
# period 3 and is negligible after period 22). JUDGE: the judged periods.
# Fills the deck's placeholders with sed (model library under $PDK_ROOT and section,
# temperature, seed, netlist path, the instance line with pins connected by name, node and
# start, control voltage, period, maximum step (below), the times), runs ngspice -b in
# OUTDIR under a hang guard of 1800 s wall time (INDEPENDENT_HANG_GUARD_S sets another, for
# the test of its expiry; a deck took 12 to 15 s of CPU on this machine), then analyse.py on
# the waveforms, and leaves OUTDIR/independent.res ('key value' lines, analyse.py's) with a
# first line 'run 1' and a last 'cpu_s <ngspice CPU seconds>'.
# Exits non-zero when anything fails, with a message on stderr: 2 for a bad argument (count,
# numbers, point, seed, SETTLE below 24, JUDGE below 1, a period that is not above 0, an
# INDEPENDENT_HANG_GUARD_S that is not a whole number of at least 1), a missing input or tool
# (PDK_ROOT, the model library, the netlist, ngspice, python3 with numpy), an OUTDIR that
# cannot be made, the subcircuit missing or defined twice, a pin missing from it; 1 for an
# ngspice exit status other than 0, the hang guard's expiry, a failed analysis in ngspice's
# output, no waveforms, or analyse.py refusing the waveforms.
set -u
here=$(cd "$(dirname "$0")" && pwd)
usage="usage: run.sh NETLIST CELL OUTDIR POINT VLP_NODE VCTRL PERIOD_NS VLP0 SETTLE JUDGE [SEED]"
[ $# -eq 10 ] || [ $# -eq 11 ] || { echo "$usage" >&2; exit 2; }
netlist=$1; cell=$2; out=$3; point=$4; vlp=$5; vctrl=$6; period=$7; vlp0=$8; settle=$9; judge=${10}; seed=${11:-}
for v in "$vctrl" "$period" "$vlp0"; do
  case "$v" in ''|*[!0-9.]*|*.*.*) echo "not a positive number: '$v'" >&2; exit 2;; esac
done
for v in "$settle" "$judge" $seed; do
  case "$v" in ''|*[!0-9]*) echo "not a whole number: '$v'" >&2; exit 2;; esac
done
[ "$settle" -ge 24 ] || { echo "SETTLE must be 24 or more (the hold fades until period 22), got $settle" >&2; exit 2; }
[ "$judge" -ge 1 ] || { echo "JUDGE must be 1 or more" >&2; exit 2; }
section=${point%_*}; temp=${point##*_}
case "$section" in
  tt|ss|ff|sf|fs) [ -z "$seed" ] || { echo "a seed belongs to a Monte Carlo point (<corner>_mm_<temp>), not $point" >&2; exit 2; }
    seedline="* nominal section: no seed";;
  tt_mm|ss_mm|ff_mm|sf_mm|fs_mm) [ -n "$seed" ] || { echo "Monte Carlo point $point needs a SEED" >&2; exit 2; }
    seedline=".option seed=$seed";;
  *) echo "bad point: $point" >&2; exit 2;;
esac
case "$temp" in ''|-|*[!0-9-]*|?*-*) echo "bad point: $point" >&2; exit 2;; esac
guard=${INDEPENDENT_HANG_GUARD_S:-1800}
case "$guard" in ''|*[!0-9]*) echo "INDEPENDENT_HANG_GUARD_S must be a whole number of seconds, got '$guard'" >&2; exit 2;; esac
[ "$guard" -ge 1 ] || { echo "INDEPENDENT_HANG_GUARD_S must be 1 or more, got $guard" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT not set" >&2; exit 2; }
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -r "$lib" ] || { echo "model library not found: $lib" >&2; exit 2; }
[ -r "$netlist" ] || { echo "netlist not readable: $netlist" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 2; }
python3 -c 'import numpy' 2>/dev/null || { echo "python3 with numpy not found" >&2; exit 2; }
mkdir -p "$out" || { echo "cannot make OUTDIR $out" >&2; exit 2; }
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")

# instance line: the .subckt line of CELL (continuation lines joined), each pin to the net of
# its own name in lower case; VSUBS/VSUB/SUB to vss; any other pin to a node of its own
xdut=$(awk -v cell="$cell" '
  function flush() { if (cur != "") { n = split(cur, t, /[ \t]+/)
      if (tolower(t[1]) == ".subckt" && tolower(t[2]) == tolower(cell)) { found++; line = cur } } }
  /^[ \t]*\+/ { sub(/^[ \t]*\+/, " "); cur = cur " " $0; next }
  { flush(); cur = $0; sub(/^[ \t]+/, "", cur) }
  END { flush()
    if (found != 1) { print "subckt " cell " found " found+0 " times" > "/dev/stderr"; exit 1 }
    n = split(line, t, /[ \t]+/); s = "xdut"; need = "in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss"
    for (i = 3; i <= n; i++) { p = tolower(t[i]); if (p ~ /=/ || p == "params:") break
      if (p == "vsubs" || p == "vsub" || p == "sub") s = s " vss"
      else if (index(" " need " ", " " p " ")) { s = s " " p; have[p] = 1 }
      else s = s " x_" p }
    m = split(need, w, " "); for (i = 1; i <= m; i++) if (!(w[i] in have)) { print "pin " w[i] " missing" > "/dev/stderr"; exit 1 }
    print s " " cell }' "$netlist") || exit 2

# times (ns): input edges at 1 + k T; the hold fades from 1 + 3 T; saved from a period before
# the first judged edge; the run stops two periods after the judged window. Maximum step (ps):
# T/400, but no more than 40 ps until T/1000 is more (T = 40 ns), times 0.987: the taps' edges
# take about 100 ps at any period, and at T = 40 ns a step of T/400 (100 ps) moved the slow
# range end's falling line delay by 31 ps against T/1000 (ss 125 C, commit 36e6145)
times=$(awk -v T="$period" -v S="$settle" -v M="$judge" 'BEGIN { if (T <= 0) exit 1
  s = 1000 * T / 400; if (s > 40) s = (T > 40 ? T : 40)
  printf "%.6g %.6g %.6g %.6g %.4g", T / 2 - 0.05, 1 + 3 * T, 1 + (S - 1) * T, 1 + (S + M + 2) * T, s * 0.987 }') \
  || { echo "bad period: $period" >&2; exit 2; }
set -- $times
sed -e "s|@LIB@|$lib|" -e "s|@SECTION@|$section|" -e "s|@TEMP@|$temp|" -e "s|@SEED@|$seedline|" \
    -e "s|@NETLIST@|$netlist|" -e "s|@XDUT@|$xdut|" -e "s|@VLP@|$vlp|g" -e "s|@VLP0@|$vlp0|g" \
    -e "s|@VCTRL@|$vctrl|g" -e "s|@PERIOD@|$period|g" -e "s|@HALF@|$1|" -e "s|@RELEASE@|$2|g" \
    -e "s|@TSTART@|$3|g" -e "s|@TSTOP@|$4|" -e "s|@STEP@|$5|g" -e "s|@DATA@|independent.dat|" \
    "$here/line8_train.sp" > "$out/independent.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n' > "$out/.spiceinit"
cd "$out" || { echo "cannot enter OUTDIR $out" >&2; exit 2; }
rm -f independent.res independent.dat
timeout "$guard" ngspice -b independent.sp > independent.log 2> independent.err
rc=$?
# ngspice's CPU seconds (user and system, of this shell's children), for the time report
# (times in this shell, not in a command substitution's subshell, which has no children)
times > independent.times
cpu=$(awk 'NR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); t += 60 * a[1] + a[2] } printf "%.2f", t }' independent.times)
[ $rc -ne 124 ] || { echo "hang guard expired after $guard s (see $out/independent.log)" >&2; exit 1; }
[ $rc -eq 0 ] || { echo "ngspice exit status $rc (see $out/independent.log)" >&2; exit 1; }
if grep -qi -e 'timestep too small' -e 'singular' -e 'aborted' -e 'not parsed' -e '^error' independent.log independent.err; then
  echo "ngspice reported a failed analysis (see $out/independent.log)" >&2; exit 1
fi
[ -s independent.dat ] || { echo "ngspice wrote no waveforms (see $out/independent.log)" >&2; exit 1; }
{ echo "run 1"; python3 "$here/analyse.py" independent.dat 8 "$period" "$settle" "$judge" && echo "cpu_s ${cpu:-0}"; } > independent.tmp \
  || { echo "analyse.py refused the waveforms (see $out/independent.tmp)" >&2; exit 1; }
mv independent.tmp independent.res
cat independent.res
