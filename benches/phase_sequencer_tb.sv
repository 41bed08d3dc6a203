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
    logic       cat_en, ano_en, ret_en, busy;

    // The routed netlist has LEAD_CYCLES fixed at its default, which equals ours
`ifdef ROUTED
    phase_sequencer dut (
`else
    phase_sequencer #(.LEAD_CYCLES(LEAD_CYCLES)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .start(start), .width(width), .gap(gap),
        .cat_en(cat_en), .ano_en(ano_en), .ret_en(ret_en), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model: cycles since the accepted start, against the latched lengths
    bit model_active = 0;
    int model_cycle = 0;
    int model_width = 1;
    int model_gap = 1;
    int pulses = 0;

    function automatic int pulse_cycles();
        return LEAD_CYCLES + 2 * model_width + model_gap + 1;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_active <= 0;
            model_cycle  <= 0;
        end else if (!model_active) begin
            if (start) begin
                model_active <= 1;
                model_cycle  <= 1;
                model_width  <= (width == 0) ? 1 : width;
                model_gap    <= (gap == 0) ? 1 : gap;
                pulses       <= pulses + 1;
            end
        end else if (model_cycle == pulse_cycles()) begin
            model_active <= 0;
            model_cycle  <= 0;
        end else begin
            model_cycle <= model_cycle + 1;
        end
    end

    function automatic logic [3:0] expected();
        int t;
        t = model_cycle;
        if (!model_active)
            return 4'b0010;
        if (t <= LEAD_CYCLES)
            return 4'b0001;
        if (t <= LEAD_CYCLES + model_width)
            return 4'b1001;
        if (t <= LEAD_CYCLES + model_width + model_gap)
            return 4'b0001;
        if (t <= LEAD_CYCLES + 2 * model_width + model_gap)
            return 4'b0101;
        return 4'b0001;
    endfunction

    // Comparison, a quarter period after each edge
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    logic last_cat = 0, last_ano = 0;

    task automatic compare(string where);
        logic [3:0] actual, wanted;
        actual = {cat_en, ano_en, ret_en, busy};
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
        logic [3:0] outputs;
        outputs = {cat_en, ano_en, ret_en, busy};
        for (int i = 0; i < 4; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
    endtask

    // Stimulus, driven on the falling edge
    bit scramble = 0;
    int seed = 1;

    always @(negedge clk) begin
        if (scramble && busy) begin
            width <= $urandom;
            gap   <= $urandom;
            start <= ($urandom % 4 == 0);
        end
    end

    task automatic pulse(int pulse_width, int pulse_gap);
        @(negedge clk);
        width <= pulse_width;
        gap   <= pulse_gap;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        while (busy)
            @(negedge clk);
        repeat (2) @(negedge clk);
    endtask

    task automatic reset_after(int cycles, int pulse_width, int pulse_gap);
        @(negedge clk);
        width <= pulse_width;
        gap   <= pulse_gap;
        start <= 1'b1;
        @(negedge clk);
        start <= 1'b0;
        repeat (cycles - 1) @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #SETTLE;
        count_unknown();
        compare("reset");
        #(PERIOD / 8);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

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

        // Inputs change in every busy state, start repeats while busy
        scramble = 1;
        pulse(1, 1);
        pulse(2, 10);
        pulse(100, 10);
        pulse(255, 1);
        pulse(0, 0);
        pulse(5, 3);
        scramble = 0;

        // Start held high: back-to-back pulses
        @(negedge clk);
        width <= 2;
        gap   <= 1;
        start <= 1'b1;
        repeat (3 * (LEAD_CYCLES + 2 * 2 + 1 + 1)) @(negedge clk);
        start <= 1'b0;
        while (busy)
            @(negedge clk);
        repeat (2) @(negedge clk);

        // Asynchronous reset in lead-in, cathodic, gap, anodic and tail
        reset_after(2, 10, 5);
        reset_after(LEAD_CYCLES + 4, 10, 5);
        reset_after(LEAD_CYCLES + 10 + 2, 10, 5);
        reset_after(LEAD_CYCLES + 10 + 5 + 6, 10, 5);
        reset_after(LEAD_CYCLES + 2 * 10 + 5 + 1, 10, 5);
        reset_after(LEAD_CYCLES + 2, 1, 1);

        pulse(4, 2);

        $display("pulses = %0d", pulses);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
