// Phase sequencer for one biphasic stimulation pulse. A start seen in standby latches width
// and gap, waits LEAD_CYCLES clocks for the current DAC's bias to recover from the new code,
// then runs the cathodic phase, the interphase gap, the anodic phase and one tail cycle.
// Every output comes straight from a flip-flop, because the enables drive the analog switches
// through buffers and must not glitch.

`timescale 1ns / 1ps

module phase_sequencer #(
    parameter int LEAD_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] width,
    input  logic [7:0] gap,
    output logic       cat_en,
    output logic       ano_en,
    output logic       ret_en,
    output logic       busy
);

    typedef enum logic [2:0] {
        STANDBY,
        LEAD_IN,
        CATHODIC,
        GAP,
        ANODIC,
        TAIL
    } state_t;

    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic [7:0] width_q, gap_q;
    logic       accept;

    assign accept = (state == STANDBY) && start;

    // Next state and count
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            STANDBY: if (start) begin
                state_next = LEAD_IN;
                count_next = 8'(LEAD_CYCLES - 1);
            end
            LEAD_IN: if (count == 0) begin
                state_next = CATHODIC;
                count_next = width_q - 8'd1;
            end else begin
                count_next = count - 8'd1;
            end
            CATHODIC: if (count == 0) begin
                state_next = GAP;
                count_next = gap_q - 8'd1;
            end else begin
                count_next = count - 8'd1;
            end
            GAP: if (count == 0) begin
                state_next = ANODIC;
                count_next = width_q - 8'd1;
            end else begin
                count_next = count - 8'd1;
            end
            ANODIC: if (count == 0) begin
                state_next = TAIL;
            end else begin
                count_next = count - 8'd1;
            end
            TAIL: state_next = STANDBY;
            default: state_next = STANDBY;
        endcase
    end

    // Registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= STANDBY;
            count   <= '0;
            width_q <= 8'd1;
            gap_q   <= 8'd1;
            cat_en  <= 1'b0;
            ano_en  <= 1'b0;
            ret_en  <= 1'b1;
            busy    <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            cat_en <= (state_next == CATHODIC);
            ano_en <= (state_next == ANODIC);
            ret_en <= (state_next == STANDBY);
            busy   <= (state_next != STANDBY);

            if (accept) begin
                width_q <= (width == 8'd0) ? 8'd1 : width;
                gap_q   <= (gap == 8'd0) ? 8'd1 : gap;
            end
        end
    end

endmodule
