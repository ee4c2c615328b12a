`timescale 1ns / 1ps

// sequencer with its timing pins and DAC code tied, for co-simulation in the DAC benches. The
// co-simulation lists each vector's bits from its most significant one, so the output vector runs
// phase_c, phase_a, wake, short, compliance_lost, sel, dac_therm[14] to dac_therm[0], dac_bin[3] to dac_bin[0]
module seq_dac_bench #(
    parameter int CATHODIC     = 200,
    parameter int ANODIC       = 200,
    parameter int GAP          = 30,
    parameter int PERIOD       = 2000,
    parameter bit ANODIC_FIRST = 1'b0,
    parameter bit SLEEP        = 1'b1,
    parameter int WAKE_LEAD    = 30,
    parameter int SHORT_WIDTH  = 0,
    parameter bit DAC_SELECT   = 1'b1,
    parameter int AMPLITUDE    = 125
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        compl,
    output logic        phase_c,
    output logic        phase_a,
    output logic        wake,
    output logic        short,
    output logic        compliance_lost,
    output logic        sel,
    output logic [14:0] dac_therm,
    output logic [3:0]  dac_bin
);

    always @(posedge clk) $display("sequencer_clock_edge %0.3f", $realtime);

    prastim_sequencer sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .cathodic_width  (10'(CATHODIC)),
        .anodic_width    (10'(ANODIC)),
        .gap             (8'(GAP)),
        .period          (16'(PERIOD)),
        .phase_c         (phase_c),
        .phase_a         (phase_a),
        .anodic_first    (ANODIC_FIRST),
        .sleep_en        (SLEEP),
        .wake_lead       (8'(WAKE_LEAD)),
        .short_width     (11'(SHORT_WIDTH)),
        .compl           (compl),
        .wake            (wake),
        .short           (short),
        .compliance_lost (compliance_lost),
        .dac_select      (DAC_SELECT),
        .amplitude       (8'(AMPLITUDE)),
        .sel             (sel),
        .dac_therm       (dac_therm),
        .dac_bin         (dac_bin)
    );

endmodule
