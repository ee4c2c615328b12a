`timescale 1ns / 1ps

// two sequencers on one clock with the pulse bench's timing: the first drives both channels and reads the
// compliance flag of the one whose pulse cannot be held, the second reads the nominal channel's flag
module seq_report_bench (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic compl,
    input  logic compl_nominal,
    output logic phase_c,
    output logic phase_a,
    output logic wake,
    output logic short,
    output logic compliance_lost,
    output logic lost_nominal
);

    logic phase_c_nominal, phase_a_nominal, wake_nominal, short_nominal;

    always @(posedge clk) $display("sequencer_clock_edge %0.3f", $realtime);

    prastim_sequencer held (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .cathodic_width  (10'd200),
        .anodic_width    (10'd200),
        .gap             (8'd30),
        .period          (16'd2000),
        .phase_c         (phase_c),
        .phase_a         (phase_a),
        .anodic_first    (1'b0),
        .sleep_en        (1'b1),
        .wake_lead       (8'd30),
        .short_width     (11'd0),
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

    prastim_sequencer nominal (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .cathodic_width  (10'd200),
        .anodic_width    (10'd200),
        .gap             (8'd30),
        .period          (16'd2000),
        .phase_c         (phase_c_nominal),
        .phase_a         (phase_a_nominal),
        .anodic_first    (1'b0),
        .sleep_en        (1'b1),
        .wake_lead       (8'd30),
        .short_width     (11'd0),
        .compl           (compl_nominal),
        .wake            (wake_nominal),
        .short           (short_nominal),
        .compliance_lost (lost_nominal),
        .dac_select      (1'b0),
        .amplitude       (8'd0),
        .sel             (),
        .dac_therm       (),
        .dac_bin         ()
    );

endmodule
