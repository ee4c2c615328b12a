`timescale 1ns / 1ps

// sequencer with its timing pins tied and the DAC deselected, for co-simulation in the transistor benches
module seq_bench #(
    parameter int CATHODIC     = 200,
    parameter int ANODIC       = 200,
    parameter int GAP          = 30,
    parameter int PERIOD       = 2000,
    parameter bit ANODIC_FIRST = 1'b0,
    parameter bit SLEEP        = 1'b1,
    parameter int WAKE_LEAD    = 30,
    parameter int SHORT_WIDTH  = 0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic compl,
    output logic phase_c,
    output logic phase_a,
    output logic wake,
    output logic short,
    output logic compliance_lost
);

    // one line for every rising edge that the co-simulation delivers, so the bench can count them; an
    // output that toggled on every edge made ngspice back up past the co-simulation's time at ff_hot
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
        .dac_select      (1'b0),
        .amplitude       (8'd0),
        .sel             (),
        .dac_therm       (),
        .dac_bin         ()
    );

endmodule
