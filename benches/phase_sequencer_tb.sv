// Self-checking testbench for phase_sequencer

`timescale 1ns / 1ps

module phase_sequencer_tb;

    localparam int LEAD_CYCLES = 3;
    localparam int PERIOD = 1000;

    // Outputs are read this long after reset is asserted. Zero would race the routed
    // netlist's flops, whose cell models switch 1 ns after their reset (UNIT_DELAY).
    localparam int SETTLE = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [7:0] width = 8'd0;
    logic [7:0] gap = 8'd0;
    logic       halt = 1'b0;
    logic       over_cat = 1'b0;
    logic       over_ano = 1'b0;
    logic       cat_en, ano_en, ret_en, busy, clip;

    // The routed netlist has LEAD_CYCLES fixed at its default, which equals ours
`ifdef ROUTED
    phase_sequencer dut (
`else
    phase_sequencer #(.LEAD_CYCLES(LEAD_CYCLES)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .start(start), .width(width), .gap(gap), .halt(halt),
        .over_cat(over_cat), .over_ano(over_ano),
        .cat_en(cat_en), .ano_en(ano_en), .ret_en(ret_en), .busy(busy), .clip(clip)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model: cycles since the accepted start, against the latched lengths. A pulse
    // is followed by a rest as long as itself, and only a rising edge of start is taken.
    bit model_active = 0;
    int model_cycle = 0;
    int model_width = 1;
    int model_gap = 1;
    bit model_start_last = 1;
    bit model_pending = 0;
    bit model_clip = 0;
    int pulses = 0;

    function automatic int pulse_cycles();
        return LEAD_CYCLES + 2 * model_width + model_gap + 1;
    endfunction

    typedef enum {IDLE, LEAD, CAT, GAP, ANO, TAIL, REST} phase_t;

    function automatic phase_t phase(int t);
        if (!model_active)
            return IDLE;
        if (t <= LEAD_CYCLES)
            return LEAD;
        if (t <= LEAD_CYCLES + model_width)
            return CAT;
        if (t <= LEAD_CYCLES + model_width + model_gap)
            return GAP;
        if (t <= LEAD_CYCLES + 2 * model_width + model_gap)
            return ANO;
        if (t == pulse_cycles())
            return TAIL;
        return REST;
    endfunction

    // halt ends the pulse but keeps its compliance result; rst_n clears both
    always @(posedge clk or negedge rst_n or posedge halt) begin
        if (!rst_n) begin
            model_active     <= 0;
            model_cycle      <= 0;
            model_start_last <= 1;
            model_pending    <= 0;
            model_clip       <= 0;
        end else if (halt) begin
            model_active     <= 0;
            model_cycle      <= 0;
            model_start_last <= 1;
        end else begin
            model_start_last <= start;
            if (!model_active) begin
                if (start && !model_start_last) begin
                    model_active  <= 1;
                    model_cycle   <= 1;
                    model_width   <= (width == 0) ? 1 : width;
                    model_gap     <= (gap == 0) ? 1 : gap;
                    model_pending <= 0;
                    model_clip    <= 0;
                    pulses        <= pulses + 1;
                end
            end else begin
                if ((phase(model_cycle) == CAT && over_cat) || (phase(model_cycle) == ANO && over_ano))
                    model_pending <= 1;
                if (phase(model_cycle) == ANO && model_cycle == pulse_cycles() - 1)
                    model_clip <= model_pending || over_ano;
                if (model_cycle == 2 * pulse_cycles()) begin
                    model_active <= 0;
                    model_cycle  <= 0;
                end else begin
                    model_cycle <= model_cycle + 1;
                end
            end
        end
    end

    // The sequencer shows the last anodic sample one cycle later, at the end of the tail
    function automatic logic [4:0] expected();
        logic clip_shown;
        clip_shown = (model_clip && !(model_active && model_cycle <= pulse_cycles()))
                     || (halt && model_pending);
        case (phase(model_cycle))
            IDLE: return {4'b0010, clip_shown};
            CAT:  return {4'b1001, clip_shown};
            ANO:  return {4'b0101, clip_shown};
            REST: return {4'b0011, clip_shown};
            default: return {4'b0001, clip_shown};
        endcase
    endfunction

    // Comparison, a quarter period after each edge
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    logic last_cat = 0, last_ano = 0;

    task automatic compare(string where);
        logic [4:0] actual, wanted;
        actual = {cat_en, ano_en, ret_en, busy, clip};
        wanted = expected();
        checks++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("%0t %s: outputs %b, expected %b (cycle %0d, width %0d, gap %0d)",
                         $time, where, actual, wanted, model_cycle, model_width, model_gap);
        end
        if ((cat_en && ano_en) || (last_cat && ano_en) || (last_ano && cat_en)) begin
            failures++;
            $display("%0t %s: cathodic and anodic overlap or touch", $time, where);
        end
        last_cat = cat_en;
        last_ano = ano_en;
    endtask

    always @(posedge clk) begin
        #(PERIOD / 4);
        compare("clock");
    end

    task automatic count_unknown();
        logic [4:0] outputs;
        outputs = {cat_en, ano_en, ret_en, busy, clip};
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
    endtask

    // Stimulus, driven on the falling edge
    bit scramble = 0;
    bit flags_random = 0;
    int seed = 1;

    always @(negedge clk) begin
        if (scramble && busy) begin
            width <= $urandom;
            gap   <= $urandom;
            start <= ($urandom % 4 == 0);
        end
        if (flags_random) begin
            over_cat <= ($urandom % 8 == 0);
            over_ano <= ($urandom % 8 == 0);
        end
    end

    task automatic wait_idle();
        while (busy)
            @(negedge clk);
        repeat (2) @(negedge clk);
    endtask

    task automatic pulse(int pulse_width, int pulse_gap);
        @(negedge clk);
        start <= 1'b0;
        @(negedge clk);
        width <= pulse_width;
        gap   <= pulse_gap;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        wait_idle();
    endtask

    // Active cycles and rest cycles of one pulse, counted from the outputs
    task automatic rest_length(int pulse_width);
        int active, rest;
        active = 0;
        rest = 0;
        @(negedge clk);
        width <= pulse_width;
        gap   <= 8'd1;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        while (busy) begin
            if (ret_en)
                rest++;
            else
                active++;
            @(negedge clk);
        end
        // ret_en also stays low through the lead-in and the tail, which count to the pulse
        if (rest < active) begin
            failures++;
            $display("%0t width %0d: rest of %0d cycles after %0d active", $time, pulse_width,
                     rest, active);
        end
        $display("width %0d: %0d cycles with the return open, then %0d of rest", pulse_width,
                 active, rest);
        repeat (2) @(negedge clk);
    endtask

    // A start edge in the rest must be refused, and the next one after it taken
    task automatic start_in_rest();
        int taken;
        @(negedge clk);
        width <= 8'd2;
        gap   <= 8'd1;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        while (!(busy && ret_en)) @(negedge clk);
        taken = pulses;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        wait_idle();
        if (pulses != taken) begin
            failures++;
            $display("%0t a start in the rest was taken", $time);
        end
        pulse(2, 1);
    endtask

    // start held high over several pulse lengths gives exactly one pulse
    task automatic start_held();
        int taken;
        taken = pulses;
        @(negedge clk);
        start <= 1'b0;
        @(negedge clk);
        width <= 8'd2;
        gap   <= 8'd1;
        start <= 1'b1;
        repeat (6 * (LEAD_CYCLES + 2 * 2 + 1 + 1)) @(negedge clk);
        start <= 1'b0;
        wait_idle();
        if (pulses != taken + 1) begin
            failures++;
            $display("%0t start held high gave %0d pulses", $time, pulses - taken);
        end
    endtask

    // One comparator high through a window of cycles after the accepted start
    task automatic flag_pulse(int pulse_width, int pulse_gap, bit cathodic, int from, int to);
        @(negedge clk);
        width <= pulse_width;
        gap   <= pulse_gap;
        start <= 1'b1;
        for (int t = 0; busy || t == 0; t++) begin
            @(negedge clk);
            start <= 1'b0;
            if (cathodic)
                over_cat <= (t + 1 >= from && t + 1 <= to);
            else
                over_ano <= (t + 1 >= from && t + 1 <= to);
        end
        over_cat <= 1'b0;
        over_ano <= 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic reset_after(int cycles, int pulse_width, int pulse_gap, bit by_halt);
        @(negedge clk);
        width <= pulse_width;
        gap   <= pulse_gap;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        repeat (cycles - 1) @(negedge clk);
        #(PERIOD / 8);
        if (by_halt)
            halt = 1'b1;
        else
            rst_n = 1'b0;
        #SETTLE;
        count_unknown();
        compare(by_halt ? "halt" : "reset");
        #(PERIOD / 8);
        // halt holds across clock edges until rst_n, as the clock watch keeps it
        if (by_halt) begin
            repeat (3) @(negedge clk);
            rst_n = 1'b0;
            #SETTLE;
            halt = 1'b0;
            #SETTLE;
            compare("halt cleared");
            #(PERIOD / 8);
        end
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // A comparator flag in one phase, then halt a few cycles later with the clock running:
    // clip must show the halted pulse's result until rst_n
    task automatic halt_after_flag(bit cathodic, int flag_cycle, int halt_cycle);
        @(negedge clk);
        width <= 8'd4;
        gap   <= 8'd2;
        start <= 1'b1;
        for (int t = 0; t < halt_cycle; t++) begin
            @(negedge clk);
            start <= 1'b0;
            if (cathodic)
                over_cat <= (t + 1 == flag_cycle);
            else
                over_ano <= (t + 1 == flag_cycle);
        end
        #(PERIOD / 8);
        halt = 1'b1;
        #SETTLE;
        compare("halt after a flag");
        if (clip !== 1'b1) begin
            failures++;
            $display("%0t halt lost the compliance result of its pulse", $time);
        end
        over_cat <= 1'b0;
        over_ano <= 1'b0;
        repeat (3) @(negedge clk);
        if (clip !== 1'b1) begin
            failures++;
            $display("%0t clip fell while halt was held", $time);
        end
        rst_n = 1'b0;
        #SETTLE;
        halt = 1'b0;
        #SETTLE;
        compare("halt cleared after a flag");
        if (clip !== 1'b0) begin
            failures++;
            $display("%0t rst_n left clip set", $time);
        end
        #(PERIOD / 8);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic report();
        $display("pulses = %0d", pulses);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    // A sequence that hangs on a wrong output is a failure, not a silent stop
    localparam int CYCLE_LIMIT = 20000;
    int cycles_run = 0;

    always @(posedge clk) begin
        cycles_run++;
        if (cycles_run == CYCLE_LIMIT) begin
            failures++;
            $display("%0t the stimulus did not finish in %0d cycles", $time, CYCLE_LIMIT);
            report();
            $finish;
        end
    end

    initial begin
        void'($urandom(seed));

        // Power-on reset with start held high. rst_n leaves x after 1 ns, so the flops see an edge.
        start = 1'b1;
        #1 rst_n = 1'b0;
        #SETTLE;
        count_unknown();
        compare("power-on");
        #(3 * PERIOD);
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Plain pulses
        pulse(1, 1);
        pulse(2, 1);
        pulse(100, 10);
        pulse(255, 1);
        pulse(255, 10);
        pulse(0, 0);
        pulse(0, 10);
        pulse(3, 0);
        pulse(1, 10);

        // Inputs and comparator flags change in every busy state, start repeats while busy
        scramble = 1;
        flags_random = 1;
        pulse(1, 1);
        pulse(2, 10);
        pulse(100, 10);
        pulse(255, 1);
        pulse(0, 0);
        pulse(5, 3);
        scramble = 0;
        flags_random = 0;
        over_cat <= 1'b0;
        over_ano <= 1'b0;

        // Rising edges only, and the rest
        start_held();
        start_in_rest();
        rest_length(1);
        rest_length(2);
        rest_length(255);

        // Compliance flags: width 4, gap 2, so the cathodic samples are cycles 4 to 7 and
        // the anodic ones 10 to 13 after the start edge
        flag_pulse(4, 2, 1, 5, 5);
        flag_pulse(4, 2, 0, 12, 12);
        flag_pulse(4, 2, 1, 8, 9);
        flag_pulse(4, 2, 0, 14, 40);
        flag_pulse(4, 2, 1, 1, 3);
        pulse(4, 2);

        // Asynchronous reset and halt in lead-in, cathodic, gap, anodic, tail and rest
        for (int by_halt = 0; by_halt < 2; by_halt++) begin
            reset_after(2, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 4, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 10 + 2, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 10 + 5 + 6, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 2 * 10 + 5 + 1, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 2 * 10 + 5 + 10, 10, 5, by_halt);
            reset_after(LEAD_CYCLES + 2, 1, 1, by_halt);
        end

        // halt keeps the result of the pulse it ends: a cathodic flag with halt in the phase,
        // an anodic flag with halt in the tail, and a flag on the last sample of each phase
        // with halt one cycle on
        halt_after_flag(1, 5, 6);
        halt_after_flag(0, 11, 14);
        halt_after_flag(1, 7, 8);
        halt_after_flag(0, 13, 14);

        pulse(4, 2);

        report();
        $finish;
    end

endmodule
