// Trim search over many offsets, around the model

`timescale 1ns / 1ps

module search_sweep_tb;

    localparam real PERIOD = 20.0;
    localparam int BITS = 4;
    localparam int RESET_CYCLES = 2;

    // Search schedule, in cycles from the first rising edge after reset
    localparam int WARMUP = 256;
    localparam int SETTLE = 150;
    localparam int SEARCH_CYCLES = WARMUP + 4 * (SETTLE + 3) + SETTLE;
    localparam int WAIT_LIMIT = SEARCH_CYCLES + 50;

    // Macro pins
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [5:0] addr = '0;
    logic [3:0] din = '0;
    logic [3:0] q;
    logic trim_en = 1'b1;
    logic [15:0] trim = '0;
    logic test_en = 1'b0;
    real ta_p = 1.75;
    real ta_n = 1.75;
    logic trim_auto = 1'b1;
    logic trim_done;
    logic [15:0] trim_q;

    sram64x4 dut (
        .clk, .rst_n, .ce, .we, .addr, .din, .q,
        .trim_en, .trim, .test_en, .ta_p, .ta_n,
        .trim_auto, .trim_done, .trim_q
    );

    always #(PERIOD / 2) clk = ~clk;

    wire [3:0] half = dut.u_sequencer.half;
    wire cal = dut.u_sequencer.cal;

    string offsets_file;
    real offsets [$];
    int failures = 0;
    int searches = 0;

    // Signed index (0 to 14) of an amplifier's sign and code
    function automatic int setting_index(logic [3:0] codes);
        if (codes[3])
            return 7 - int'(codes[2:0]);
        return 7 + int'(codes[2:0]);
    endfunction

    // Read the offsets (mV), one a line, four a search
    task automatic read_offsets();
        int handle;
        int fields;
        int line_number;
        string line;
        string rest;
        real value;
        if (!$value$plusargs("offsets=%s", offsets_file))
            $fatal(1, "search_sweep: no +offsets=FILE given");
        handle = $fopen(offsets_file, "r");
        if (handle == 0)
            $fatal(1, "search_sweep: cannot open %s", offsets_file);
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            rest = "";
            fields = $sscanf(line, "%f %s", value, rest);
            if (fields != 1 || value != value)
                $fatal(1, "search_sweep: %s line %0d is not an offset: %s", offsets_file, line_number, line);
            offsets.push_back(value);
        end
        $fclose(handle);
        if (offsets.size() == 0 || offsets.size() % BITS != 0)
            $fatal(1, "search_sweep: %s holds %0d offsets, not a positive multiple of %0d",
                   offsets_file, offsets.size(), BITS);
    endtask

    // Run one search from reset and print each amplifier's outcome
    task automatic search(int number);
        int cycles;
        int setting;
        real residual;

        // Reset with the offsets in place
        @(negedge clk);
        rst_n = 1'b0;
        for (int amplifier = 0; amplifier < BITS; amplifier++)
            dut.u_analog.offset_amp[amplifier] = offsets[BITS * number + amplifier] * 1.0e-3;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        // Wait for the codes
        cycles = 0;
        while (trim_done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (trim_done !== 1'b1) begin
            failures++;
            $display("search %0d: trim_done still %b after %0d cycles", number, trim_done, cycles);
            return;
        end
        if (cycles < SEARCH_CYCLES) begin
            failures++;
            $display("search %0d: trim_done after %0d cycles, before the schedule's %0d",
                     number, cycles, SEARCH_CYCLES);
        end
        if (half !== 4'b0000 || cal !== 1'b0 || $isunknown(trim_q)) begin
            failures++;
            $display("search %0d: half %b, cal %b, trim_q %h after trim_done", number, half, cal, trim_q);
            return;
        end

        // Take the residual from the model's own offset at the chosen codes
        for (int amplifier = 0; amplifier < BITS; amplifier++) begin
            setting = setting_index(trim_q[4 * amplifier +: 4]);
            residual = dut.u_analog.offset(amplifier) * 1.0e3;
            $display("result search %0d amplifier %0d offset_mv %0.6f setting %0d trim_q %h residual_mv %0.6f",
                     number, amplifier, offsets[BITS * number + amplifier], setting,
                     trim_q[4 * amplifier +: 4], residual);
        end
        searches++;
    endtask

    initial begin
        read_offsets();
        wait (dut.u_analog.loaded);
        $display("search_sweep: %0d offsets from %s, %0d searches of %0d cycles each",
                 offsets.size(), offsets_file, offsets.size() / BITS, SEARCH_CYCLES);
        for (int number = 0; number < offsets.size() / BITS; number++)
            search(number);
        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
