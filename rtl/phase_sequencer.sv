// Phase sequencer for one biphasic stimulation pulse. A rising edge of start seen in standby
// latches width and gap, waits LEAD_CYCLES clocks for the current DAC's bias to recover from the
// new code, then runs the cathodic phase, the interphase gap, the anodic phase and one tail cycle.
// The channel then rests with the return switch closed for as many cycles as the pulse took, and
// takes no start until the rest is over. halt from the clock watch resets the pulse like rst_n.
// The compliance comparators are sampled in their phases into the clip flag, held until the next
// start. halt keeps the compliance result of the pulse that it ends, and only rst_n clears it.
// Every enable comes straight from a flip-flop, because the enables drive the analog switches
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
    input  logic       halt,
    input  logic       over_cat,
    input  logic       over_ano,
    output logic       cat_en,
    output logic       ano_en,
    output logic       ret_en,
    output logic       busy,
    output logic       clip
);

    typedef enum logic [2:0] {
        STANDBY,
        LEAD_IN,
        CATHODIC,
        GAP,
        ANODIC,
        TAIL,
        REST
    } state_t;

    // lead-in, two phases of 255, a gap of 255 and the tail fit in 10 bits
    localparam int COUNT_BITS = 10;
    typedef logic [COUNT_BITS-1:0] count_t;

    state_t     state, state_next;
    count_t     count, count_next;
    logic [7:0] width_q, gap_q;
    logic       start_q;
    logic       accept;
    logic       reset_n;

    // The clock watch only asserts halt once the clock has stopped, so it must act without one
    assign reset_n = rst_n & ~halt;

    assign accept = (state == STANDBY) && start && !start_q;

    // Next state and count
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            STANDBY: if (accept) begin
                state_next = LEAD_IN;
                count_next = count_t'(LEAD_CYCLES - 1);
            end
            LEAD_IN: if (count == 0) begin
                state_next = CATHODIC;
                count_next = count_t'(width_q) - 1'b1;
            end else begin
                count_next = count - 1'b1;
            end
            CATHODIC: if (count == 0) begin
                state_next = GAP;
                count_next = count_t'(gap_q) - 1'b1;
            end else begin
                count_next = count - 1'b1;
            end
            GAP: if (count == 0) begin
                state_next = ANODIC;
                count_next = count_t'(width_q) - 1'b1;
            end else begin
                count_next = count - 1'b1;
            end
            ANODIC: if (count == 0) begin
                state_next = TAIL;
            end else begin
                count_next = count - 1'b1;
            end
            // the rest is as long as the pulse: lead-in, two phases, gap and tail
            TAIL: begin
                state_next = REST;
                count_next = count_t'(LEAD_CYCLES + 2 * int'(width_q) + int'(gap_q));
            end
            REST: if (count == 0) begin
                state_next = STANDBY;
            end else begin
                count_next = count - 1'b1;
            end
            default: state_next = STANDBY;
        endcase
    end

    // Registers of the pulse
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= STANDBY;
            count   <= '0;
            width_q <= 8'd1;
            gap_q   <= 8'd1;
            start_q <= 1'b1;
            cat_en  <= 1'b0;
            ano_en  <= 1'b0;
            ret_en  <= 1'b1;
            busy    <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            start_q <= start;
            cat_en  <= (state_next == CATHODIC);
            ano_en  <= (state_next == ANODIC);
            ret_en  <= (state_next == STANDBY) || (state_next == REST);
            busy    <= (state_next != STANDBY);

            if (accept) begin
                width_q <= (width == 8'd0) ? 8'd1 : width;
                gap_q   <= (gap == 8'd0) ? 8'd1 : gap;
            end
        end
    end

    // Compliance flags. Each comparator is taken through one flop before use, because it
    // changes at any time, and counts only if that sample fell inside its own phase.
    // These registers are cleared by rst_n alone, so a pulse that halt ends keeps its result.
    logic over_cat_q, over_ano_q, cat_sampled, ano_sampled, clip_pending, clip_q, over_seen;

    assign over_seen = (cat_sampled && over_cat_q) || (ano_sampled && over_ano_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            over_cat_q   <= 1'b0;
            over_ano_q   <= 1'b0;
            cat_sampled  <= 1'b0;
            ano_sampled  <= 1'b0;
            clip_pending <= 1'b0;
            clip_q       <= 1'b0;
        end else begin
            over_cat_q  <= over_cat;
            over_ano_q  <= over_ano;
            cat_sampled <= (state == CATHODIC);
            ano_sampled <= (state == ANODIC);

            if (accept) begin
                clip_pending <= 1'b0;
                clip_q       <= 1'b0;
            end else begin
                if (over_seen)
                    clip_pending <= 1'b1;
                // the last anodic sample arrives in the tail cycle
                if (state == TAIL)
                    clip_q <= clip_pending || over_seen;
            end
        end
    end

    // The clock has stopped when halt comes, so the pulse's pending result is shown at once.
    assign clip = clip_q || (halt && (clip_pending || over_seen));

endmodule
