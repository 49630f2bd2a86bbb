// sledtaps_line8: behavioural model of the 8-stage current-starved delay line of sled-taps.
// Written by compiler/views.tcl from the benches' informative figures, extra.txt:
//   tclsh benches/run.tcl -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/bench} -cell sledtaps_line8 -size 8 -jobs 6 -points {tt_27 tt_-40 tt_125 ss_-40 ss_27 ss_125 ff_-40 ff_27 ff_125 sf_-40 sf_27 sf_125 fs_-40 fs_27 fs_125} -mc_points {{sf_mm_-40 100} {fs_mm_125 250}} -mc_samples 40 -mc_first_seed 1 -hints {views/line8/sledtaps_line8_extra.txt} -steps 250; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit fa7d293; date 2026-12-18T13:48:32Z
// Delays are those at tt_27 with vctrl at the 250 MHz lock point
// (1.07963 V, where the rising line delay tap0 -> tap8, the edge a phase
// detector compares, is one period within the lock search's tolerance):
// tap0 is 'in' delayed by the input-conditioning pair; tapk adds k x (line delay / 8),
// rising and falling edges separately. Edges are carried with transport delay (every
// input edge reaches every tap; the model does not swallow short pulses as the circuit
// does, and does not model duty-cycle drift along the line beyond the two edge delays).
// Ports: the layout's pins in the netlist's order. vctrl is the analog control voltage
// (nfet starving gates; higher vctrl, shorter delay): a placeholder wire here, which the
// model ignores. vdd and vss exist only with USE_POWER_PINS defined, as for the kit's
// cells. An x or z on 'in' gives x at each tap after the shorter of its two delays.
`timescale 1ps/1fs
module sledtaps_line8 (
    input  wire in,
    output reg  tap0,
    output reg  tap1,
    output reg  tap2,
    output reg  tap3,
    output reg  tap4,
    output reg  tap5,
    output reg  tap6,
    output reg  tap7,
    output reg  tap8,
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire vctrl
`ifdef USE_POWER_PINS
    , inout wire vdd
    , inout wire vss
`endif
    /* verilator lint_on UNUSEDSIGNAL */
);
    parameter real TAP0_RISE_PS = 482.421;
    parameter real TAP0_FALL_PS = 471.314;
    parameter real TAP1_RISE_PS = 982.511;
    parameter real TAP1_FALL_PS = 973.089;
    parameter real TAP2_RISE_PS = 1482.601;
    parameter real TAP2_FALL_PS = 1474.864;
    parameter real TAP3_RISE_PS = 1982.691;
    parameter real TAP3_FALL_PS = 1976.639;
    parameter real TAP4_RISE_PS = 2482.781;
    parameter real TAP4_FALL_PS = 2478.414;
    parameter real TAP5_RISE_PS = 2982.871;
    parameter real TAP5_FALL_PS = 2980.189;
    parameter real TAP6_RISE_PS = 3482.961;
    parameter real TAP6_FALL_PS = 3481.964;
    parameter real TAP7_RISE_PS = 3983.051;
    parameter real TAP7_FALL_PS = 3983.739;
    parameter real TAP8_RISE_PS = 4483.141;
    parameter real TAP8_FALL_PS = 4485.514;

    initial tap0 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap0 <= #(TAP0_RISE_PS) 1'b1;
        else if (in === 1'b0) tap0 <= #(TAP0_FALL_PS) 1'b0;
        else tap0 <= #((TAP0_RISE_PS < TAP0_FALL_PS) ? TAP0_RISE_PS : TAP0_FALL_PS) 1'bx;
    end
    initial tap1 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap1 <= #(TAP1_RISE_PS) 1'b1;
        else if (in === 1'b0) tap1 <= #(TAP1_FALL_PS) 1'b0;
        else tap1 <= #((TAP1_RISE_PS < TAP1_FALL_PS) ? TAP1_RISE_PS : TAP1_FALL_PS) 1'bx;
    end
    initial tap2 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap2 <= #(TAP2_RISE_PS) 1'b1;
        else if (in === 1'b0) tap2 <= #(TAP2_FALL_PS) 1'b0;
        else tap2 <= #((TAP2_RISE_PS < TAP2_FALL_PS) ? TAP2_RISE_PS : TAP2_FALL_PS) 1'bx;
    end
    initial tap3 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap3 <= #(TAP3_RISE_PS) 1'b1;
        else if (in === 1'b0) tap3 <= #(TAP3_FALL_PS) 1'b0;
        else tap3 <= #((TAP3_RISE_PS < TAP3_FALL_PS) ? TAP3_RISE_PS : TAP3_FALL_PS) 1'bx;
    end
    initial tap4 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap4 <= #(TAP4_RISE_PS) 1'b1;
        else if (in === 1'b0) tap4 <= #(TAP4_FALL_PS) 1'b0;
        else tap4 <= #((TAP4_RISE_PS < TAP4_FALL_PS) ? TAP4_RISE_PS : TAP4_FALL_PS) 1'bx;
    end
    initial tap5 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap5 <= #(TAP5_RISE_PS) 1'b1;
        else if (in === 1'b0) tap5 <= #(TAP5_FALL_PS) 1'b0;
        else tap5 <= #((TAP5_RISE_PS < TAP5_FALL_PS) ? TAP5_RISE_PS : TAP5_FALL_PS) 1'bx;
    end
    initial tap6 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap6 <= #(TAP6_RISE_PS) 1'b1;
        else if (in === 1'b0) tap6 <= #(TAP6_FALL_PS) 1'b0;
        else tap6 <= #((TAP6_RISE_PS < TAP6_FALL_PS) ? TAP6_RISE_PS : TAP6_FALL_PS) 1'bx;
    end
    initial tap7 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap7 <= #(TAP7_RISE_PS) 1'b1;
        else if (in === 1'b0) tap7 <= #(TAP7_FALL_PS) 1'b0;
        else tap7 <= #((TAP7_RISE_PS < TAP7_FALL_PS) ? TAP7_RISE_PS : TAP7_FALL_PS) 1'bx;
    end
    initial tap8 = 1'b0;
    always @(in) begin
        if (in === 1'b1) tap8 <= #(TAP8_RISE_PS) 1'b1;
        else if (in === 1'b0) tap8 <= #(TAP8_FALL_PS) 1'b0;
        else tap8 <= #((TAP8_RISE_PS < TAP8_FALL_PS) ? TAP8_RISE_PS : TAP8_FALL_PS) 1'bx;
    end
endmodule
