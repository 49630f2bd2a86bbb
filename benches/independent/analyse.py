"""Figures of one run of the independent deck (line8_train.sp), from its waveforms.

    python3 analyse.py DATA N PERIOD_NS SETTLE JUDGE

Post-processing only (numpy), written apart from the runner's edge analysis
(benches/edges.tcl): it reads waveforms where the runner reads ngspice's 'meas' crossings.
DATA: the deck's wrdata file: a head line of names, then one time column (s) and the columns
v(in), v(tap0) .. v(tapN), the duty loop's state node and i(vdd). The deck's input rises at
1 + k PERIOD_NS ns; the judged input pulses are k = SETTLE .. SETTLE + JUDGE - 1. Crossings of
vdd/2 = 0.9 V by linear interpolation between the simulator's time points.

Prints 'key value' lines (times in ns, steps in ps, current in uA):
  in_edges         the input's rising edges in the judged window (JUDGE, else refused)
  missing_tapK     JUDGE less tap K's rising edges in a window of JUDGE periods that starts a
                   quarter period before its first rising edge at or after the first judged
                   input edge (JUDGE when it has none)
  high_min_tapK, high_max_tapK
                   the least and greatest share of a period that tap K spends above 0.9 V,
                   over the JUDGE period-long pieces of that window
  delays_stand     1 when, from every judged input edge, the chain 'first tap0 edge after it,
                   first tap1 edge after that, ..' reaches tapN with every step below half a
                   period, for rising and falling edges alike; else 0 and no delay keys
  rise_tapK_ns, fall_tapK_ns         input edge -> tap K, averaged over the judged edges
  rise_step_tapK_ps, fall_step_tapK_ps   tap K-1 -> tap K (K = 1 .. N)
  line_rise_ns, line_fall_ns         tap0 -> tapN
  i_ua             the supply current of the line (vdd) averaged over the judged window
  vlp_a, vlp_b     the state node averaged over the window's first and last period (V)
Exits 1 with a message on stderr when the data cannot be read, has the wrong columns, holds a
value that is not a number, does not cover the window, or when the input's edges are not
where the deck puts them. A tap that loses pulses is reported (missing_tapK), not refused.
"""
import sys

import numpy as np

VH = 0.9
FIRST_EDGE_NS = 1.0


def fail(msg):
    sys.stderr.write("analyse.py: %s\n" % msg)
    sys.exit(1)


def crossings(t, v):
    """Rising and falling crossing times of VH, linearly interpolated."""
    above = v >= VH
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (VH - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    rising = above[i + 1]
    return tc[rising], tc[~rising]


def time_above(t, v, up, down, lo, hi):
    """Time that v spends above VH within [lo, hi), from its crossings and its level at lo."""
    events = sorted([(x, 1) for x in up if lo < x < hi] + [(x, 0) for x in down if lo < x < hi])
    high = np.interp(lo, t, v) >= VH
    total, since = 0.0, lo
    for x, rising in events:
        if high and not rising:
            total += x - since
        if rising:
            since = x
        high = bool(rising)
    if high:
        total += hi - since
    return total


def mean_over(t, y, lo, hi):
    """Average of y over [lo, hi] by the trapezoid rule on the simulator's points."""
    s = (t > lo) & (t < hi)
    tt = np.concatenate(([lo], t[s], [hi]))
    yy = np.concatenate(([np.interp(lo, t, y)], y[s], [np.interp(hi, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))) / (hi - lo)


def chain(starts, edges, period):
    """Per start time, the times along the chain tap0 .. tapN (each the first edge after the
    previous one); None when a step is missing or not below half a period."""
    rows = []
    for t0 in starts:
        row = [t0]
        for e in edges:
            k = np.searchsorted(e, row[-1], side="right")
            if k >= len(e) or e[k] - row[-1] >= period / 2.0:
                return None
            row.append(e[k])
        rows.append(row)
    return np.array(rows)


def main(argv):
    if len(argv) != 6:
        sys.stderr.write(__doc__)
        return 2
    path = argv[1]
    try:
        n, period, settle, judge = int(argv[2]), float(argv[3]), int(argv[4]), int(argv[5])
    except ValueError:
        fail("N, SETTLE and JUDGE must be whole numbers and PERIOD_NS a number")
    if n < 1 or period <= 0 or settle < 1 or judge < 1:
        fail("bad arguments %s" % " ".join(argv[2:]))
    cols = 1 + 1 + (n + 1) + 1 + 1
    try:
        with open(path) as fh:
            head = fh.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        fail("cannot read %s: %s" % (path, e))
    if len(head) != cols or data.shape[1] != cols:
        fail("%s: want %d columns, got %d names and %d columns" % (path, cols, len(head), data.shape[1]))
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        fail("%s: fewer than 10 rows, or a value that is not a number" % path)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        fail("%s: time does not grow" % path)
    vin, taps = data[:, 1], [data[:, 2 + k] for k in range(n + 1)]
    vlp, ivdd = data[:, n + 3], data[:, n + 4]
    first = FIRST_EDGE_NS + settle * period       # the first judged input edge (source)
    a, b = first - period / 4.0, first - period / 4.0 + judge * period
    if t[0] > a or t[-1] < b + period:
        fail("data from %g to %g ns does not cover %g .. %g ns" % (t[0], t[-1], a, b + period))
    in_up, in_down = crossings(t, vin)
    rises = in_up[(in_up >= a) & (in_up < b)]
    falls = in_down[(in_down >= a + period / 2.0) & (in_down < b + period / 2.0)]
    if len(rises) != judge or len(falls) != judge:
        fail("input: %d rising and %d falling edges in the judged window, want %d" % (len(rises), len(falls), judge))
    out = [("in_edges", judge)]
    ups, downs = [], []
    for k, v in enumerate(taps):
        up, down = crossings(t, v)
        ups.append(up)
        downs.append(down)
        later = up[up >= first]
        w = (later[0] if len(later) else first) - period / 4.0
        if w + judge * period > t[-1]:
            fail("tap%d: its window ends after the data" % k)
        count = int(np.sum((up >= w) & (up < w + judge * period)))
        highs = [time_above(t, v, up, down, w + i * period, w + (i + 1) * period) / period for i in range(judge)]
        out += [("missing_tap%d" % k, judge - count), ("high_min_tap%d" % k, min(highs)),
                ("high_max_tap%d" % k, max(highs))]
    rise = chain(rises, ups, period)
    fall = chain(falls, downs, period)
    out.append(("delays_stand", 1 if rise is not None and fall is not None else 0))
    if rise is not None and fall is not None:
        for sense, c in (("rise", rise), ("fall", fall)):
            for k in range(n + 1):
                out.append(("%s_tap%d_ns" % (sense, k), float(np.mean(c[:, k + 1] - c[:, 0]))))
            for k in range(1, n + 1):
                out.append(("%s_step_tap%d_ps" % (sense, k), 1000.0 * float(np.mean(c[:, k + 1] - c[:, k]))))
            out.append(("line_%s_ns" % sense, float(np.mean(c[:, n + 1] - c[:, 1]))))
    # ngspice's i(vdd) is the current into the source's + terminal: negative while it supplies
    out.append(("i_ua", -1e6 * mean_over(t, ivdd, a, b)))
    out.append(("vlp_a", mean_over(t, vlp, a, a + period)))
    out.append(("vlp_b", mean_over(t, vlp, b - period, b)))
    for key, val in out:
        print("%s %s" % (key, ("%d" % val) if isinstance(val, int) else ("%.9g" % val)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
