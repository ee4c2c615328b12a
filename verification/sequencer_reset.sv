`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime CLOCK_PERIOD = 1000.0;
    localparam int CYCLES_AFTER = 400;
    localparam int SEED = 7;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        enable = 1'bx;
    logic [9:0]  cathodic_width = 'x;
    logic [9:0]  anodic_width = 'x;
    logic [7:0]  gap = 'x;
    logic [15:0] period = 'x;
    logic        anodic_first = 1'bx;
    logic        sleep_en = 1'bx;
    logic [7:0]  wake_lead = 'x;
    logic [10:0] short_width = 'x;
    logic        compl = 1'bx;
    logic        dac_select = 1'bx;
    logic [7:0]  amplitude = 'x;
    wire         phase_c;
    wire         phase_a;
    wire         wake;
    wire         short;
    wire         compliance_lost;
    wire         sel;
    wire  [14:0] dac_therm;
    wire  [3:0]  dac_bin;

    int unknown_outputs = 0;
    int unknown_gated_clock = 0;
    int high_in_reset = 0;
    int samples = 0;
    bit counting = 0;
    bit clock_running = 0;
    int random_state = SEED;

    prastim_sequencer sequencer (.*);

    always begin
        #(CLOCK_PERIOD / 2);
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // four samples a cycle, from 1 ns after reset is asserted
    always begin
        #(CLOCK_PERIOD / 4);
        if (counting) begin
            samples++;
            unknown_outputs += $isunknown(phase_c) + $isunknown(phase_a) + $isunknown(wake) +
                               $isunknown(short) + $isunknown(compliance_lost) + $isunknown(sel) +
                               $isunknown(dac_therm) + $isunknown(dac_bin);
            if (rst_n !== 1'b1)
                high_in_reset += (phase_c !== 1'b0) + (phase_a !== 1'b0) + (wake !== 1'b0) +
                                 (short !== 1'b0) + (compliance_lost !== 1'b0) + (sel !== 1'b0) +
                                 (dac_therm !== 15'd0) + (dac_bin !== 4'd0);
            else
                unknown_gated_clock += $isunknown(sequencer.held_clk);
        end
    end

    // every input but the clock and reset at one level, x or z
    task automatic drive_all(logic level);
        enable = level;
        cathodic_width = {10{level}};
        anodic_width = {10{level}};
        gap = {8{level}};
        period = {16{level}};
        anodic_first = level;
        sleep_en = level;
        wake_lead = {8{level}};
        short_width = {11{level}};
        compl = level;
        dac_select = level;
        amplitude = {8{level}};
    endtask

    task automatic drive_random();
        enable = $urandom(random_state) % 4 != 0;
        cathodic_width = 10'($urandom(random_state) % 12);
        anodic_width = 10'($urandom(random_state) % 12);
        gap = 8'($urandom(random_state) % 4);
        period = 16'($urandom(random_state) % 60);
        anodic_first = $urandom(random_state) % 2 != 0;
        sleep_en = $urandom(random_state) % 3 != 0;
        wake_lead = 8'($urandom(random_state) % 24);
        short_width = 11'($urandom(random_state) % 5);
        compl = $urandom(random_state) % 2 != 0;
        dac_select = $urandom(random_state) % 2 != 0;
        amplitude = ($urandom(random_state) % 4 == 0) ? 8'd0 : 8'($urandom(random_state));
    endtask

    task automatic drive_pulses();
        enable = 1'b1;
        cathodic_width = 10'd5;
        anodic_width = 10'd4;
        gap = 8'd0;
        period = 16'd45;
        anodic_first = 1'b0;
        sleep_en = 1'b1;
        wake_lead = 8'd3;
        short_width = 11'd3;
        compl = 1'b1;
        dac_select = 1'b1;
        amplitude = 8'd125;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #1 counting = 1;
    endtask

    // released in the low half of the clock
    task automatic release_reset();
        clock_running = 1;
        @(negedge clk);
        #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic run_random(int cycles);
        repeat (cycles) begin
            @(negedge clk);
            if ($urandom(random_state) % 8 == 0)
                drive_random();
        end
    endtask

    initial begin
        // power-on with every input unknown, the clock and reset included
        #(CLOCK_PERIOD / 4);
        assert_reset();
        #(3 * CLOCK_PERIOD);
        drive_pulses();
        release_reset();
        run_random(CYCLES_AFTER);

        // inputs go unknown while reset is held, and are driven again at release
        @(negedge clk);
        assert_reset();
        drive_all(1'bx);
        repeat (3) @(negedge clk);
        drive_random();
        release_reset();
        run_random(CYCLES_AFTER);

        // inputs left floating during reset
        @(posedge clk);
        #(CLOCK_PERIOD / 8);
        assert_reset();
        drive_all(1'bz);
        repeat (2) @(negedge clk);
        drive_pulses();
        release_reset();
        run_random(CYCLES_AFTER);

        // clock stopped high, inputs unknown
        @(posedge clk);
        clock_running = 0;
        #(CLOCK_PERIOD / 4);
        assert_reset();
        drive_all(1'bx);
        #(4 * CLOCK_PERIOD);
        drive_pulses();
        release_reset();
        run_random(CYCLES_AFTER);

        // disabled and asleep after reset, timing pins still unknown until programmed
        @(negedge clk);
        assert_reset();
        drive_all(1'bx);
        enable = 1'b0;
        sleep_en = 1'b1;
        repeat (2) @(negedge clk);
        release_reset();
        repeat (50) @(negedge clk);
        drive_pulses();
        run_random(CYCLES_AFTER);

        counting = 0;
        if (samples == 0)
            $fatal(1, "no output was sampled");
        $display("samples %0d", samples);
        $display("high_in_reset = %0d", high_in_reset);
        $display("unknown_gated_clock = %0d", unknown_gated_clock);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
