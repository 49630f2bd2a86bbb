#!/bin/sh
# Runs the hand-written independent deck line8_tt27.sp on a netlist under test.
#   sh benches/independent/run.sh NETLIST CELL OUTDIR VCTRL_MAX VCTRL_LOCK
# Fills the deck's placeholders with sed (model library under $PDK_ROOT, netlist path, the
# instance line with pins connected by name, the two control voltages), runs ngspice -b in
# OUTDIR under a 900 s hang guard and leaves OUTDIR/independent.res ('key value' lines).
# Exits non-zero when anything fails: a missing input or tool, a pin missing from the
# subcircuit, an ngspice error, a failed measurement, an aborted transient, the hang guard.
set -u
here=$(cd "$(dirname "$0")" && pwd)
[ $# -eq 5 ] || { echo "usage: run.sh NETLIST CELL OUTDIR VCTRL_MAX VCTRL_LOCK" >&2; exit 2; }
netlist=$1; cell=$2; out=$3; vmax=$4; vlock=$5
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

sed -e "s|@LIB@|$lib|" -e "s|@NETLIST@|$netlist|" -e "s|@XDUT@|$xdut|" \
    -e "s|@VCTRL_MAX@|$vmax|g" -e "s|@VCTRL_LOCK@|$vlock|g" "$here/line8_tt27.sp" > "$out/independent.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n' > "$out/.spiceinit"
cd "$out" || exit 2
rm -f independent.res
timeout 900 ngspice -b independent.sp > independent.log 2> independent.err
rc=$?
[ $rc -eq 0 ] || { echo "ngspice exit status $rc (see $out/independent.log)" >&2; exit 1; }
if grep -qi -e 'timestep too small' -e 'singular' -e 'aborted' -e 'not parsed' independent.log independent.err; then
  echo "ngspice reported a failed analysis (see $out/independent.log)" >&2; exit 1
fi
for k in rise_max fall_max rise_lock fall_lock in0_rise_lock in0_fall_lock i250_ua; do
  v=$(awk -v k="$k" '$1 == k && NF == 2 && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $2 }' independent.res 2>/dev/null)
  [ -n "$v" ] || { echo "result $k missing or not a number (see $out/independent.log)" >&2; exit 1; }
done
cat independent.res
