# The duty-cycle loop: what it cures and what it costs

The issue "The line keeps every pulse at every process corner" asks for a cure of the high-time
drift along the line, argued, with the trade in current, delay range and phase-step spread shown
beside the line without it. This report gives the choice and the trade; the runs behind each figure
are named below it.

## The cure chosen
Each stage-buffer pair adds the same difference of rising and falling delay, so a tap's high time
drifts linearly along the line: at sf and fs and at the temperature extremes the drift reached a
swallowed pulse (that issue measured tap 8 at 0.20 of T at sf -40 C, 100 MHz, and 0.80 to 0.82 at fs
125 C, 250 MHz, on the extracted line of commit 7efbf76). Three cures were weighed:

- **A second (duty-cycle) loop** setting the pfet starving bias from the last tap's high time.
  The pre-layout feasibility study on this machine (notes, *Pre-layout feasibility of the 8-stage
  DLL*, 'Duty cycle drifts along the line') found this one to work. It corrects whatever makes the
  rising and falling edges differ (process, temperature, the buffers' trip points, mismatch of the
  mirror), costs five transistors, a load buffer, four resistors and the MiM of its filter, and
  leaves the stages, buffers and taps as they are.
- **Alternating errors** need an odd number of inversions per tap unit: a third inverter per
  pair (about 8 x 50 ps more delay at the top of the control range, where the 4 ns row has 0.5 ns
  of margin at ss 125 C) or taps of alternating polarity (tap k would not carry phase k).
- **A pseudo-differential line with weak cross-coupling** (*A Charge Biased Delay Element*,
  section 4.4) doubles the line: about twice the line's current (today 186 to 202 uA against the
  250 uA of row D.line_current) and area.

The loop (leaf `sledtaps_duty`, cells/duty.spice, with the resized bias leaf and a load buffer
after the load stage): the load buffer's output `sense`, a rail-to-rail copy of the last tap one
pair later, is low-passed by 2 x 0.5 Mohm (res_xhigh_po) and 1 pF (MiM) into vlp = D x vdd; a
differential pair compares vlp with vdd/2 from two equal resistors; its tail follows vctrl, so the
correction scales with the line's own current; the pair's output current is mirrored into vp, the
pfet starving gate, against the bias cell's replica. While the taps are high for less than half a
period, vp rises and every stage's pfet current falls, so the falling tap edges come later; and
the reverse. The stage's pfet current spans 0.25 to 1.75 x its nfet current.

Sizing. The gain of the loop is highest at the bottom of the control range (the pair in weak
inversion, every stage's delay set by its starved pfet ramp) and lowest at the top. With a
correction range of -0.5 to +2.5 x (tail 3 units) the extracted line oscillated at sf -40 C,
100 MHz, vctrl 0.8 V (vlp swinging 0.87 to 0.91 V, tap 8 between no pulse and stuck high, a 125 ns
cycle); with 0.25 to 1.75 x (tail 1.5 units, the size taken) it settled at the same point with
tap 8 at 0.50, and at fs 125 C, 250 MHz, vctrl 1.1 V it left tap 8 at 0.57 (0.64 with a range of
0.5 to 1.5 x). The filter's 1 us time constant keeps the loop's crossover well below the pole of
vp and the line's own delay; the ripple left on vlp at 100 MHz is a few mV. These runs were made
with scratch decks outside the repository (2026-12-17, kit sky130A combined models, one thread),
on the extracted line of the work tree before commit; they chose the sizes and are not kept.

## The trade, beside the line without the loop

Same bench for both lines: `tclsh benches/reports/trade.tcl NETLIST CORNER TEMP OUTDIR
?VLP_NODE?` (a 250 MHz lock point found by the rising line delay, 250 periods, the loop's state
started at vdd/2; kit sky130A combined models, one thread). 'Without': the extracted line of
commit bee5c19 (the line signed off before this change); 'with': the extracted line of the work
tree that became commit 46082d3 (the duty loop sized as in that commit). Run on 2026-12-17;
run folders not kept.

| point | current at 250 MHz (uA), without / with | tap 8 high fraction, without / with | rising steps tap(k-1) -> tapK (ps), without | with |
|---|---|---|---|---|
| tt 27 C | 186.0 / 189.1 | 0.477 / 0.503 | 499.1 .. 501.2 | 499.2 .. 500.5 |
| ss 125 C | 191.1 / 195.8 | 0.652 / 0.537 | 496.2 .. 505.9 | 498.4 .. 500.6 |
| ff 125 C | 200.6 / 206.6 | 0.572 / 0.520 | 497.7 .. 502.4 | 498.5 .. 501.6 |
| ff -40 C | 183.3 / 186.4 | 0.362 / 0.491 | 500.2 .. 501.7 | 500.3 .. 501.3 |

- **Current**: +3 to +6 uA at 250 MHz (+1.7 % to +3 %) for the duty cell, the resized bias
  cell (its replica now 0.44 of a stage's starving nfet, the duty cell's tail 0.38) and the load
  buffer together; how they split was not measured. Row D.line_current (250 uA) keeps
  more than 40 uA of margin at every point measured (206.8 uA at ff 125 C in the full run).
- **Delay range**: the full run of commit 46082d3 gave at vctrl 1.5 V at most 3.32 ns (ss 125 C;
  without the loop 3.53 ns there, later edge, `views/line8` at commit 1a66564) and at 0.7 V at
  least 17.99 ns (sf 125 C; without the loop 17.7 ns at ff 125 C, the least of its four corners;
  the issue measured 9.76 ns at fs 125 C at 100 MHz). The loop brings the later edge of the fast
  end down because the falling edges no longer lag.
- **Phase-step spread** (nominal, no mismatch): the steps' spread at 250 MHz shrank from up to
  9.7 ps (ss 125 C) to at most 3.1 ps: the drifting high time also skewed each stage's
  kick-back onto the bias lines. With mismatch (40 samples at fs_mm 125 C, 250 MHz) the worst
  untrimmed |step - T/8| was 12.438 ps in the full run of commit fa7d293 (README.md, 'Figures';
  13 ps in the run of commit 9ccfc21, whose bench knew edge times to 1 ps).
- **Area**: the duty cell is 34.4 x 25.6 um; the 8-stage line grew from 0.001258 to 0.003571 mm2
  (row D.line_area: 0.006 mm2), the 16-stage line to 0.005625 mm2.
