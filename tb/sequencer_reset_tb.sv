// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 20.0;
    localparam real HOST_DELAY = 1.0;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 32;
    localparam int OUTPUT_COUNT = 36;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic ce = 1'bx;
    logic we = 1'bx;
    logic [5:0] addr = 'x;
    logic [3:0] din = 'x;
    logic test_en = 1'bx;
    logic trim_auto = 1'bx;
    logic trim_en = 1'bx;
    localparam logic [15:0] STATIC_TRIM = 16'hb7f1;
    logic [15:0] trim = STATIC_TRIM;
    logic [3:0] q = 'x;

    wire rclk, wclk, tm, rd_en, cal, trim_done;
    wire [5:0] a;
    wire [3:0] din_l;
    wire [3:0] half;
    wire [15:0] trim_q;

    sequencer dut (
        .clk, .rst_n, .ce, .we, .addr, .din, .test_en,
        .trim_auto, .trim_en, .trim, .q,
        .rclk, .wclk, .tm, .rd_en, .a, .din_l,
        .cal, .half, .trim_q, .trim_done
    );

    always #(PERIOD / 2) clk = ~clk;

    wire [OUTPUT_COUNT-1:0] outputs = {trim_done, cal, half, trim_q, rclk, wclk, tm, rd_en, a, din_l};

    function automatic string output_name(int index);
        if (index == 35) return "trim_done";
        if (index == 34) return "cal";
        if (index >= 30) return $sformatf("half[%0d]", index - 30);
        if (index >= 14) return $sformatf("trim_q[%0d]", index - 14);
        if (index == 13) return "rclk";
        if (index == 12) return "wclk";
        if (index == 11) return "tm";
        if (index == 10) return "rd_en";
        if (index >= 4) return $sformatf("a[%0d]", index - 4);
        return $sformatf("din_l[%0d]", index);
    endfunction

    bit checking = 1'b0;
    string phase = "reset with unknown inputs";
    logic [OUTPUT_COUNT-1:0] seen_unknown = '0;
    int unknown_outputs = 0;
    int integer_seed = 1;

    // Sample every output 1 ns apart, between clock edges
    initial begin
        #0.5;
        forever begin
            if (checking) begin
                for (int i = 0; i < OUTPUT_COUNT; i++) begin
                    if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                        seen_unknown[i] = 1'b1;
                        unknown_outputs++;
                        $display("%0.1f ns: %s is %b (%s)", $realtime, output_name(i),
                                 outputs[i], phase);
                    end
                end
            end
            #1.0;
        end
    end

    task automatic drive_random();
        ce = $random(integer_seed);
        we = $random(integer_seed);
        addr = $random(integer_seed);
        din = $random(integer_seed);
        test_en = (($random(integer_seed) & 7) == 0);
        trim_auto = $random(integer_seed);
        trim_en = (($random(integer_seed) & 7) != 0);
        trim = $random(integer_seed);
        q = $random(integer_seed);
    endtask

    task automatic float_inputs();
        ce = 1'bx;
        we = 1'bx;
        addr = 'x;
        din = 'x;
        test_en = 1'bx;
        trim_auto = 1'bx;
        trim_en = 1'bx;
        q = 'x;

        // Hold the static code, because trim_q passes it to the wells through
        // reset and would carry its unknown bits
        trim = STATIC_TRIM;
    endtask

    // Drive the inputs for the release, in search or static mode
    task automatic settle_inputs(logic automatic_trim);
        ce = 1'b0;
        we = 1'b0;
        addr = '0;
        din = '0;
        test_en = 1'b0;
        trim_auto = automatic_trim;
        trim_en = 1'b1;
        trim = '0;
        q = '0;
    endtask

    initial begin
        // Hold reset from power-up. The fall from x reaches the registers'
        // asynchronous reset, which a variable that starts at 0 would not.
        #0 rst_n = 1'b0;
        $display("seqreset: reset held for %0d cycles with unknown inputs", RESET_CYCLES);

        // Check from the first rising edge under reset
        @(posedge clk);
        checking = 1'b1;
        repeat (RESET_CYCLES - 2) @(posedge clk);

        // Drive the inputs one cycle before release
        #(HOST_DELAY);
        phase = "reset with driven inputs";
        settle_inputs(1'b1);
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;

        $display("seqreset: reset released into a search, %0d cycles of random inputs", RUN_CYCLES);
        phase = "after the first reset";
        repeat (RUN_CYCLES) begin
            @(posedge clk);
            #(HOST_DELAY);
            drive_random();
        end

        // Reset again while clk is high, inputs unknown
        @(posedge clk);
        #(PERIOD / 4);
        $display("seqreset: reset in the middle of a cycle");
        phase = "reset in the middle of a cycle";
        rst_n = 1'b0;
        float_inputs();
        repeat (RESET_CYCLES) @(posedge clk);
        #(HOST_DELAY);
        settle_inputs(1'b0);
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;

        $display("seqreset: reset released in static mode, %0d cycles of random inputs", RUN_CYCLES);
        phase = "after the second reset";
        repeat (RUN_CYCLES) begin
            @(posedge clk);
            #(HOST_DELAY);
            drive_random();
        end
        repeat (2) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
