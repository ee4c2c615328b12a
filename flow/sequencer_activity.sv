`timescale 1ns / 1ps

// the nominal pulse at 500 Hz with sleep and a 1.5 ms recovery window, for the sequencer's power
module sequencer_activity;

    localparam realtime CLOCK_PERIOD = 1000.0;
    localparam int PERIOD = 2000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        compl = 1'b0;
    wire         phase_c;
    wire         phase_a;
    wire         wake;
    wire         short;
    wire         compliance_lost;
    wire         sel;
    wire  [14:0] dac_therm;
    wire  [3:0]  dac_bin;

    int edges = 0;
    int starts = 0;
    bit window = 0;
    logic wake_before = 1'b0;

    prastim_sequencer sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .cathodic_width  (10'd200),
        .anodic_width    (10'd200),
        .gap             (8'd30),
        .period          (16'(PERIOD)),
        .phase_c         (phase_c),
        .phase_a         (phase_a),
        .anodic_first    (1'b0),
        .sleep_en        (1'b1),
        .wake_lead       (8'd30),
        .short_width     (11'd1500),
        .compl           (compl),
        .wake            (wake),
        .short           (short),
        .compliance_lost (compliance_lost),
        .dac_select      (1'b0),
        .amplitude       (8'd0),
        .sel             (sel),
        .dac_therm       (dac_therm),
        .dac_bin         (dac_bin)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // the channel holds compl high outside its phases
    always @(posedge clk) begin
        compl <= !(phase_c || phase_a);
        wake_before <= wake;
        if (window) begin
            edges++;
            if (wake && !wake_before)
                starts++;
        end
    end

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        enable = 1'b1;

        // the window opens in the low half before the second pulse's start edge and closes
        // exactly one period later, so it holds that start and every edge up to the next
        @(posedge wake);
        repeat (PERIOD - 1) @(posedge clk);
        @(negedge clk);
        $dumpfile("sequencer_activity.vcd");
        $dumpvars(0, sequencer);
        window = 1;
        repeat (PERIOD) @(negedge clk);
        window = 0;

        if (edges != PERIOD || starts != 1)
            $fatal(1, "window holds %0d edges and %0d pulse starts", edges, starts);
        $display("activity window %0.1f to %0.1f us", ($realtime - PERIOD * CLOCK_PERIOD) / 1000.0,
                 $realtime / 1000.0);
        $finish;
    end

endmodule
