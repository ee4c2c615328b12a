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
    input  logic        sleep_en,
    input  logic [7:0]  wake_lead,
    output logic        wake
);

    typedef enum logic [2:0] {IDLE, LEAD, CATHODIC, GAP, ANODIC, REST} state_t;

    state_t      state, state_next;
    logic [15:0] count, count_next;
    logic [9:0]  cathodic_held;
    logic [9:0]  anodic_held;
    logic [7:0]  gap_held;
    logic [15:0] rest_held;
    logic [7:0]  awake, awake_next;
    logic        wake_next;

    // timing pins, sleep_en and wake_lead are sampled once, at the start of each pulse
    logic        start, settled, go, launch;
    logic [7:0]  gap_min;
    logic [7:0]  lead;
    logic [11:0] active;
    logic [11:0] busy;
    logic [15:0] rest;

    assign gap_min = (gap == 8'd0) ? 8'd1 : gap;
    assign lead    = sleep_en ? wake_lead : 8'd0;
    assign active  = 12'(lead) + 12'(cathodic_width) + 12'(gap_min) + 12'(anodic_width);
    assign busy    = active + 12'd1;
    assign rest    = (period > 16'(busy)) ? period - 16'(active) : 16'd2;
    assign start   = enable && cathodic_width != 10'd0 && anodic_width != 10'd0;

    // without sleep a pulse opens on its cathodic phase, so it waits here until wake has
    // been high for wake_lead clocks; with sleep the pulse carries its own lead
    assign settled = wake_lead == 8'd0 || (wake && 9'(awake) + 9'd1 >= 9'(wake_lead));
    assign go      = start && (sleep_en || settled);
    assign launch  = go && (state == IDLE || (state == REST && count == 16'd1));

    always_comb begin
        state_next = state;
        count_next = count - 16'd1;
        case (state)
            IDLE: begin
                count_next = count;
                if (go && lead != 8'd0) begin
                    state_next = LEAD;
                    count_next = 16'(lead);
                end else if (go) begin
                    state_next = CATHODIC;
                    count_next = 16'(cathodic_width);
                end
            end
            LEAD:
                if (count == 16'd1) begin
                    state_next = CATHODIC;
                    count_next = 16'(cathodic_held);
                end
            CATHODIC:
                if (count == 16'd1) begin
                    state_next = GAP;
                    count_next = 16'(gap_held);
                end
            GAP:
                if (count == 16'd1) begin
                    state_next = ANODIC;
                    count_next = 16'(anodic_held);
                end
            ANODIC:
                if (count == 16'd1) begin
                    state_next = REST;
                    count_next = rest_held;
                end
            REST:
                if (count == 16'd1) begin
                    if (go && lead != 8'd0) begin
                        state_next = LEAD;
                        count_next = 16'(lead);
                    end else if (go) begin
                        state_next = CATHODIC;
                        count_next = 16'(cathodic_width);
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

    // a pulse holds wake from its start to one clock after its second phase. Outside that span the
    // live sleep_en decides at the next edge, even mid-pulse, so sleep_en low always keeps wake high
    assign wake_next = !sleep_en || state == ANODIC ||
                       state_next == LEAD || state_next == CATHODIC ||
                       state_next == GAP || state_next == ANODIC;
    assign awake_next = (!wake_next || !wake) ? 8'd0 : (awake == 8'hff) ? awake : awake + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= 16'd0;
            cathodic_held <= 10'd0;
            anodic_held   <= 10'd0;
            gap_held      <= 8'd0;
            rest_held     <= 16'd0;
            awake         <= 8'd0;
            phase_c       <= 1'b0;
            phase_a       <= 1'b0;
            wake          <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            awake   <= awake_next;
            phase_c <= state_next == CATHODIC;
            phase_a <= state_next == ANODIC;
            wake    <= wake_next;
            if (launch) begin
                cathodic_held <= cathodic_width;
                anodic_held   <= anodic_width;
                gap_held      <= gap_min;
                rest_held     <= rest;
            end
        end
    end

endmodule
