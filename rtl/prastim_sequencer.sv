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
    output logic        phase_a
);

    typedef enum logic [2:0] {IDLE, CATHODIC, GAP, ANODIC, REST} state_t;

    state_t      state, state_next;
    logic [15:0] count, count_next;
    logic [9:0]  anodic_held;
    logic [7:0]  gap_held;
    logic [15:0] rest_held;

    // timing pins are sampled once, at the start of each pulse
    logic        start;
    logic [7:0]  gap_min;
    logic [11:0] busy;
    logic [15:0] rest;

    assign gap_min = (gap == 8'd0) ? 8'd1 : gap;
    assign busy    = 12'(cathodic_width) + 12'(gap_min) + 12'(anodic_width);
    assign rest    = (period > 16'(busy)) ? period - 16'(busy) : 16'd1;
    assign start   = enable && cathodic_width != 10'd0 && anodic_width != 10'd0;

    always_comb begin
        state_next = state;
        count_next = count - 16'd1;
        case (state)
            IDLE: begin
                count_next = count;
                if (start) begin
                    state_next = CATHODIC;
                    count_next = 16'(cathodic_width);
                end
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
                    if (start) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= 16'd0;
            anodic_held <= 10'd0;
            gap_held    <= 8'd0;
            rest_held   <= 16'd0;
            phase_c     <= 1'b0;
            phase_a     <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            phase_c <= state_next == CATHODIC;
            phase_a <= state_next == ANODIC;
            if (state_next == CATHODIC && state != CATHODIC) begin
                anodic_held <= anodic_width;
                gap_held    <= gap_min;
                rest_held   <= rest;
            end
        end
    end

endmodule
