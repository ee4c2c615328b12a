`timescale 1ns / 1ps

module prastim_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [9:0]  cathodic_width,
    input  logic [9:0]  anodic_width,
    input  logic [7:0]  gap,
    input  logic [15:0] period,
    output logic        phase_c,
    output logic        phase_a,
    input  logic        anodic_first,
    input  logic        sleep_en,
    input  logic [7:0]  wake_lead,
    input  logic [10:0] short_width,
    input  logic        compl,
    output logic        wake,
    output logic        short,
    output logic        compliance_lost,
    input  logic        dac_select,
    input  logic [7:0]  amplitude,
    output logic        sel,
    output logic [14:0] dac_therm,
    output logic [3:0]  dac_bin
);

    // a shorter lead would start the first phase before the mirrors settle, so wake_lead below it is raised to it
    localparam logic [7:0] LEAD_MIN = 8'd20;

    typedef enum logic [2:0] {IDLE, LEAD, FIRST, GAP, SECOND, REST} state_t;

    // synthesis keeps the RTL's state encoding, so the register names and values that the power
    // estimate takes from the RTL's activity match the netlist
    (* fsm_encoding = "none" *) state_t state;
    state_t      state_next;
    logic [15:0] count, count_next;
    logic [9:0]  first_held;
    logic [9:0]  second_held;
    logic [7:0]  gap_held;
    logic [15:0] rest_held;
    logic [10:0] short_held;
    logic [7:0]  code;
    logic        reversed, reversed_next;
    logic [10:0] recovery;
    logic [7:0]  awake, awake_next;
    logic        wake_next;

    // timing pins, polarity, sleep_en, wake_lead, short_width, amplitude and dac_select are sampled
    // once, at the start of each pulse
    logic        start, retune, leading, settled, go, launch;
    logic [9:0]  first_width, second_width;
    logic [7:0]  gap_min;
    logic [7:0]  lead_min;
    logic [7:0]  lead;
    logic [12:0] active;
    logic [12:0] busy;
    logic [15:0] rest;

    assign first_width  = anodic_first ? anodic_width : cathodic_width;
    assign second_width = anodic_first ? cathodic_width : anodic_width;
    assign gap_min  = (gap == 8'd0) ? 8'd1 : gap;
    assign lead_min = (wake_lead < LEAD_MIN) ? LEAD_MIN : wake_lead;
    assign retune   = dac_select != sel || amplitude != code;
    assign leading  = sleep_en || retune;
    assign lead     = leading ? lead_min : 8'd0;
    assign active   = 13'(lead) + 13'(cathodic_width) + 13'(gap_min) + 13'(anodic_width);
    assign busy     = active + 13'd1 + 13'(short_width);
    assign rest     = (period > 16'(busy)) ? period - 16'(active) : 16'(busy) + 16'd1 - 16'(active);
    assign start    = enable && cathodic_width != 10'd0 && anodic_width != 10'd0 &&
                      !(dac_select && amplitude == 8'd0);

    // without sleep and without a new code a pulse opens on its first phase, so it waits here until
    // wake has been high for lead_min clocks; otherwise the pulse carries its own lead
    assign settled = wake && 9'(awake) + 9'd1 >= 9'(lead_min);
    assign go      = start && (leading || settled);
    assign launch  = go && (state == IDLE || (state == REST && count == 16'd1));

    always_comb begin
        state_next = state;
        count_next = count - 16'd1;
        case (state)
            IDLE: begin
                count_next = count;
                if (go && leading) begin
                    state_next = LEAD;
                    count_next = 16'(lead);
                end else if (go) begin
                    state_next = FIRST;
                    count_next = 16'(first_width);
                end
            end
            LEAD:
                if (count == 16'd1) begin
                    state_next = FIRST;
                    count_next = 16'(first_held);
                end
            FIRST:
                if (count == 16'd1) begin
                    state_next = GAP;
                    count_next = 16'(gap_held);
                end
            GAP:
                if (count == 16'd1) begin
                    state_next = SECOND;
                    count_next = 16'(second_held);
                end
            SECOND:
                if (count == 16'd1) begin
                    state_next = REST;
                    count_next = rest_held;
                end
            REST:
                if (count == 16'd1) begin
                    if (go && leading) begin
                        state_next = LEAD;
                        count_next = 16'(lead);
                    end else if (go) begin
                        state_next = FIRST;
                        count_next = 16'(first_width);
                    end else begin
                        state_next = IDLE;
                        count_next = 16'd0;
                    end
                end
            default: begin
                state_next = IDLE;
                count_next = 16'd0;
            end
        endcase
    end

    assign reversed_next = launch ? anodic_first : reversed;

    // a pulse holds wake from its start to one clock after its second phase. Outside that span the
    // live sleep_en decides at the next edge, even mid-pulse, so sleep_en low always keeps wake high
    assign wake_next = !sleep_en || state == SECOND ||
                       state_next == LEAD || state_next == FIRST ||
                       state_next == GAP || state_next == SECOND;
    assign awake_next = (!wake_next || !wake) ? 8'd0 : (awake == 8'hff) ? awake : awake + 8'd1;

    // short rises one clock after the second phase and lasts short_held clocks. The stretched
    // period leaves one more clock after it, so it never meets the next lead or phase
    logic second_last;
    assign second_last = state == SECOND && count == 16'd1;

    // compl crosses into the clock domain through two flops. Each phase's value is kept two clocks
    // after the edge that ends the phase, which is what compl was at that edge, so a phase of one
    // or two clocks never reads compl from between the phases
    logic [1:0] compl_sync;
    logic [1:0] first_done;
    logic [1:0] second_done;
    logic       first_kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            count           <= 16'd0;
            recovery        <= 11'd0;
            awake           <= 8'd0;
            compl_sync      <= 2'b00;
            first_done      <= 2'b00;
            second_done     <= 2'b00;
            first_kept      <= 1'b0;
            compliance_lost <= 1'b0;
            phase_c         <= 1'b0;
            phase_a         <= 1'b0;
            wake            <= 1'b0;
            short           <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            awake    <= awake_next;
            phase_c  <= reversed_next ? state_next == SECOND : state_next == FIRST;
            phase_a  <= reversed_next ? state_next == FIRST : state_next == SECOND;
            wake     <= wake_next;

            short <= recovery != 11'd0;
            if (second_last)
                recovery <= short_held;
            else if (recovery != 11'd0)
                recovery <= recovery - 11'd1;

            compl_sync  <= {compl_sync[0], compl};
            first_done  <= {first_done[0], state == FIRST && count == 16'd1};
            second_done <= {second_done[0], second_last};
            if (first_done[1])
                first_kept <= compl_sync[1];
            if (second_done[1])
                compliance_lost <= first_kept || compl_sync[1];
        end
    end

    // registers that load only when a pulse starts run on a clock gated by launch, which saves
    // their clock energy on every other edge of the period
    logic held_clk;

    sky130_fd_sc_hd__dlclkp_1 held_gate (
        .CLK  (clk),
        .GATE (launch),
        .GCLK (held_clk)
    );

    always_ff @(posedge held_clk or negedge rst_n) begin
        if (!rst_n) begin
            first_held  <= 10'd0;
            second_held <= 10'd0;
            gap_held    <= 8'd0;
            rest_held   <= 16'd0;
            short_held  <= 11'd0;
            reversed    <= 1'b0;
            code        <= 8'd0;
            sel         <= 1'b0;
        end else begin
            first_held  <= first_width;
            second_held <= second_width;
            gap_held    <= gap_min;
            rest_held   <= rest;
            short_held  <= short_width;
            reversed    <= anodic_first;
            code        <= amplitude;
            sel         <= dac_select;
        end
    end

    // dac decode
    assign dac_bin = code[3:0];

    for (genvar segment = 0; segment < 15; segment++) begin : therm
        assign dac_therm[segment] = code[7:4] > 4'(segment);
    end

endmodule
