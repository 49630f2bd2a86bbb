#!/bin/sh
# Runs the hand-written independent deck line8_settled.sp on a netlist under test.
#   sh benches/independent/run.sh NETLIST CELL OUTDIR POINT VLP_NODE VCTRL PERIOD_NS [VLP0]
# POINT: <corner>_<temp> (e.g. sf_-40). VLP_NODE: the duty loop's state node as named from the
# deck's top (e.g. xdut.xduty.vlp for the compiler's schematic netlist). Fills the deck's
# placeholders with sed (model library under $PDK_ROOT and section, temperature, netlist path,
# the instance line with pins connected by name, the node and its start, the control voltage,
# the period, the maximum step and the times derived from them), runs ngspice -b in OUTDIR
# under a 3600 s hang guard (wall time, its expiry a failure; a deck settling 1500 ns with a
# 2 ps step took 540 s alone on a core; INDEPENDENT_HANG_GUARD_S sets another, for the test of
# its expiry)
# and leaves OUTDIR/independent.res ('key value' lines: vlp_a vlp_b line_rise line_fall high8 i_ua).
# Exits non-zero when anything fails: a missing input or tool, a pin missing from the
# subcircuit, an ngspice error, a failed measurement, an aborted transient, the hang guard, or
# a loop state that moved by more than 1 mV over the 8 measured periods (not settled).
set -u
here=$(cd "$(dirname "$0")" && pwd)
[ $# -eq 7 ] || [ $# -eq 8 ] || { echo "usage: run.sh NETLIST CELL OUTDIR POINT VLP_NODE VCTRL PERIOD_NS [VLP0]" >&2; exit 2; }
netlist=$1; cell=$2; out=$3; point=$4; vlp=$5; vctrl=$6; period=$7
# the state node's start: VLP0 (the runner's settled value), settling 600 ns; without it vdd/2,
# settling 1500 ns
if [ $# -eq 8 ]; then vlp0=$8; settle=600; else vlp0=0.9; settle=1500; fi
case "$vlp0" in ''|*[!0-9.]*) echo "bad VLP0: $vlp0" >&2; exit 2;; esac
# maximum step: T/800 times 0.987 (not a whole fraction of the input's edge times)
step=$(awk -v T="$period" 'BEGIN { printf "%.4g", 1000 * T / 800 * 0.987 }')
section=${point%_*}; temp=${point##*_}
case "$section" in tt|ss|ff|sf|fs) ;; *) echo "bad point: $point" >&2; exit 2;; esac
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT not set" >&2; exit 2; }
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -r "$lib" ] || { echo "model library not found: $lib" >&2; exit 2; }
[ -r "$netlist" ] || { echo "netlist not readable: $netlist" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 2; }
mkdir -p "$out" || exit 2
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

# times (ns): input edges at 1 + k T; measuring from the first edge instant after the settling
times=$(awk -v T="$period" -v S="$settle" 'BEGIN { if (T <= 0) exit 1; k = int((S - 1) / T) + 1; t0 = 1 + k * T
  printf "%.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g", T / 2 - 0.05, t0, t0 + T, t0 + 2 * T,
    t0 + T / 2, t0 + 1.5 * T, t0 + 2.5 * T, t0 + 8 * T, t0 + 9 * T, t0 + 11 * T, t0 + 3 * T }') || { echo "bad period: $period" >&2; exit 2; }
set -- $times
sed -e "s|@LIB@|$lib|" -e "s|@SECTION@|$section|" -e "s|@TEMP@|$temp|" -e "s|@NETLIST@|$netlist|" \
    -e "s|@XDUT@|$xdut|" -e "s|@VLP@|$vlp|g" -e "s|@VCTRL@|$vctrl|g" -e "s|@PERIOD@|$period|g" \
    -e "s|@HALF@|$1|" -e "s|@T0@|$2|g" -e "s|@T1@|$3|g" -e "s|@T2@|$4|g" -e "s|@T0H@|$5|g" \
    -e "s|@T1H@|$6|g" -e "s|@T2H@|$7|g" -e "s|@T8@|$8|g" -e "s|@T9@|$9|g" -e "s|@TSTOP@|${10}|" \
    -e "s|@T3@|${11}|g" -e "s|@VLP0@|$vlp0|" -e "s|@STEP@|$step|g" \
    "$here/line8_settled.sp" > "$out/independent.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n' > "$out/.spiceinit"
cd "$out" || exit 2
rm -f independent.res
timeout "${INDEPENDENT_HANG_GUARD_S:-3600}" ngspice -b independent.sp > independent.log 2> independent.err
rc=$?
[ $rc -ne 124 ] || { echo "hang guard expired after ${INDEPENDENT_HANG_GUARD_S:-3600} s (see $out/independent.log)" >&2; exit 1; }
[ $rc -eq 0 ] || { echo "ngspice exit status $rc (see $out/independent.log)" >&2; exit 1; }
if grep -qi -e 'timestep too small' -e 'singular' -e 'aborted' -e 'not parsed' independent.log independent.err; then
  echo "ngspice reported a failed analysis (see $out/independent.log)" >&2; exit 1
fi
for k in vlp_a vlp_b line_rise line_fall high8 i_ua; do
  v=$(awk -v k="$k" '$1 == k && NF == 2 && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $2 }' independent.res 2>/dev/null)
  [ -n "$v" ] || { echo "result $k missing or not a number (see $out/independent.log)" >&2; exit 1; }
done
awk '$1 == "vlp_a" { a = $2 } $1 == "vlp_b" { b = $2 }
  END { d = b - a; if (d < 0) d = -d; if (d > 0.001) { print "loop state moved " d " V over 8 periods: not settled" > "/dev/stderr"; exit 1 } }' independent.res || exit 1
cat independent.res
