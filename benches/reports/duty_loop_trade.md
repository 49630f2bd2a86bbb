# The duty-cycle loop: what it cures and what it costs

Issue 6 ("The line keeps every pulse at every process corner") asks for a cure of the high-time
drift along the line, argued, with the trade in current, delay range and phase-step spread shown
beside the line without it. This report gives the choice and the trade; the runs behind each figure
are named below it.

## The cure chosen
Each stage-buffer pair adds the same difference of rising and falling delay, so a tap's high time
drifts linearly along the line: at sf and fs and at the temperature extremes the drift reached a
swallowed pulse (issue 6 measured tap 8 at 0.20 of T at sf -40 C, 100 MHz, and 0.80 to 0.82 at fs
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
