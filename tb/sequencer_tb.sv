// Sequencer testbench around the model

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam real HOST_DELAY = 1.0;
    localparam real ACCESS = 6.0;
    localparam real SAMPLE_EARLY = 0.5;
    localparam int WORDS = 64;
    localparam int RANDOM_CYCLES = 600;
    localparam real TESTER_COMMON = 1.75;
    localparam real TESTER_SPLIT = 0.1;

    typedef enum {IDLE, READ, WRITE} operation_t;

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
    real ta_p = TESTER_COMMON;
    real ta_n = TESTER_COMMON;

    sram64x4 dut (
        .clk, .rst_n, .ce, .we, .addr, .din, .q,
        .trim_en, .trim, .test_en, .ta_p, .ta_n
    );

    always #(PERIOD / 2) clk = ~clk;

    // Sequencer outputs
    wire rclk = dut.u_sequencer.rclk;
    wire wclk = dut.u_sequencer.wclk;
    wire tm = dut.u_sequencer.tm;
    wire [5:0] a = dut.u_sequencer.a;
    wire [3:0] din_l = dut.u_sequencer.din_l;

    string case_name = "reset";
    string pin_case = "reset";
    int failures = 0;
    int checked_reads = 0;
    int integer_seed = 7;

    logic [3:0] reference [WORDS];
    logic [3:0] last_read = 'x;
    bit read_seen = 1'b0;

    function automatic void fail(string cycle_case, string message);
        failures++;
        $display("%0.1f ns: %s: %s", $realtime, cycle_case, message);
    endfunction

    function automatic string describe(operation_t operation);
        case (operation)
            READ: return "a read";
            WRITE: return "a write";
            default: return "an idle";
        endcase
    endfunction

    // Record every gated clock edge
    real rclk_times[$];
    logic [5:0] rclk_address[$];
    logic rclk_tm[$];
    real wclk_times[$];
    logic [5:0] wclk_address[$];
    logic [3:0] wclk_data[$];
    logic wclk_tm[$];

    always @(posedge rclk) begin
        rclk_times.push_back($realtime);
        rclk_address.push_back(a);
        rclk_tm.push_back(tm);
    end

    always @(posedge wclk) begin
        wclk_times.push_back($realtime);
        wclk_address.push_back(a);
        wclk_data.push_back(din_l);
        wclk_tm.push_back(tm);
    end

    // Check each cycle against the pins sampled at its rising edge
    initial begin : cycle_check
        real start;
        operation_t operation;
        logic [5:0] word;
        logic [3:0] data;
        logic test_mode;
        logic [3:0] expected;
        logic [3:0] q_at_access;
        string cycle_case;
        int count;
        real discard;
        logic dropped;
        logic [5:0] word_dropped;
        logic [3:0] data_dropped;
        forever begin
            @(posedge clk);
            start = $realtime;
            cycle_case = pin_case;
            word = addr;
            data = din;
            test_mode = test_en;
            if (!rst_n || !ce)
                operation = IDLE;
            else if (we)
                operation = WRITE;
            else
                operation = READ;

            #(ACCESS);
            q_at_access = q;
            #(PERIOD - ACCESS - SAMPLE_EARLY);

            count = 0;
            while (rclk_times.size() > 0) begin
                if (rclk_times[0] < start)
                    fail(cycle_case, $sformatf("rclk rose at %0.2f ns, before the clock edge", rclk_times[0]));
                else
                    count++;
                discard = rclk_times.pop_front();
            end
            if (count != (operation == READ))
                fail(cycle_case, $sformatf("rclk rose %0d times in %s cycle", count, describe(operation)));

            count = 0;
            while (wclk_times.size() > 0) begin
                if (wclk_times[0] < start)
                    fail(cycle_case, $sformatf("wclk rose at %0.2f ns, before the clock edge", wclk_times[0]));
                else
                    count++;
                discard = wclk_times.pop_front();
            end
            if (count != (operation == WRITE))
                fail(cycle_case, $sformatf("wclk rose %0d times in %s cycle", count, describe(operation)));

            if (rclk !== 1'b0)
                fail(cycle_case, $sformatf("rclk is %b at the end of the cycle", rclk));
            if (wclk !== 1'b0)
                fail(cycle_case, $sformatf("wclk is %b at the end of the cycle", wclk));

            // Gated clocks open their own cycle's address
            while (rclk_address.size() > 0) begin
                if (rclk_address[0] !== word)
                    fail(cycle_case, $sformatf("rclk rose with a = %0d in a read of word %0d",
                                               rclk_address[0], word));
                if (rclk_tm[0] !== test_mode)
                    fail(cycle_case, $sformatf("rclk rose with tm = %b, test_en was %b",
                                               rclk_tm[0], test_mode));
                word_dropped = rclk_address.pop_front();
                dropped = rclk_tm.pop_front();
            end
            while (wclk_address.size() > 0) begin
                if (wclk_address[0] !== word || wclk_data[0] !== data)
                    fail(cycle_case, $sformatf("wclk rose with a = %0d, din_l = %h in a write of %h to word %0d",
                                               wclk_address[0], wclk_data[0], data, word));
                if (wclk_tm[0] !== test_mode)
                    fail(cycle_case, $sformatf("wclk rose with tm = %b, test_en was %b",
                                               wclk_tm[0], test_mode));
                word_dropped = wclk_address.pop_front();
                data_dropped = wclk_data.pop_front();
                dropped = wclk_tm.pop_front();
            end

            // Reference memory and read data
            if (operation == WRITE && !test_mode)
                reference[word] = data;
            if (operation == READ) begin
                expected = test_mode ? {4{ta_p > ta_n}} : reference[word];
                if ($isunknown(expected))
                    fail(cycle_case, $sformatf("the bench read word %0d before writing it", word));
                else if (q_at_access !== expected && test_mode)
                    fail(cycle_case, $sformatf("q = %h at %0.1f ns after clk, expected %h in test mode",
                                               q_at_access, ACCESS, expected));
                else if (q_at_access !== expected)
                    fail(cycle_case, $sformatf("q = %h at %0.1f ns after clk, expected %h from word %0d",
                                               q_at_access, ACCESS, expected, word));
                last_read = expected;
                read_seen = 1'b1;
                checked_reads++;
            end

            // q holds until the next read
            if (read_seen && q !== last_read)
                fail(cycle_case, $sformatf("q = %h at the end of the cycle, expected %h", q, last_read));
        end
    end

    // Host operations, launched just after the rising edge
    task automatic present_now(operation_t operation, logic [5:0] word, logic [3:0] data);
        ce = (operation != IDLE);
        we = (operation == WRITE);
        addr = word;
        din = data;
        pin_case = case_name;
    endtask

    task automatic present(operation_t operation, logic [5:0] word, logic [3:0] data);
        @(posedge clk);
        #(HOST_DELAY);
        present_now(operation, word, data);
    endtask

    task automatic write(logic [5:0] word, logic [3:0] data);
        present(WRITE, word, data);
    endtask

    task automatic read(logic [5:0] word);
        present(READ, word, $random(integer_seed));
    endtask

    task automatic idle();
        present(IDLE, $random(integer_seed), $random(integer_seed));
        we = $random(integer_seed);
    endtask

    function automatic logic [3:0] pattern(int word);
        return ((word >> 2) ^ word) & 1 ? 4'h5 : 4'ha;
    endfunction

    task automatic begin_case(string name);
        case_name = name;
        $display("seqbench: %s", name);
    endtask

    // Move the tester pins only in idle cycles, after the last decision
    task automatic set_tester(real positive, real negative);
        idle();
        idle();
        ta_p = positive;
        ta_n = negative;
    endtask

    // Stimulus
    initial begin
        // Reset with the host already asking for reads and writes
        begin_case("reset");
        present_now(READ, 6'd12, 4'h0);
        repeat (3) begin
            present(READ, 6'd12, 4'h0);
            present(WRITE, 6'd12, 4'hf);
        end

        begin_case("write in the first cycle after reset");
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;
        present_now(WRITE, 6'd37, 4'h9);
        read(6'd37);

        begin_case("fill every word");
        for (int word = 0; word < WORDS; word++)
            write(word, pattern(word));

        begin_case("read right after a write, same address");
        write(6'd3, 4'h6);
        read(6'd3);
        write(6'd3, 4'h9);
        read(6'd3);

        begin_case("read right after a write, different address");
        write(6'd4, 4'h0);
        read(6'd3);
        write(6'd63, 4'hf);
        read(6'd4);

        begin_case("write right after a read, same address");
        read(6'd20);
        write(6'd20, ~pattern(20));
        read(6'd20);

        begin_case("write right after a read, different address");
        read(6'd21);
        write(6'd42, 4'h3);
        read(6'd42);
        read(6'd41);
        write(6'd21, 4'hc);
        read(6'd21);

        begin_case("alternating writes and reads");
        for (int word = 0; word < 16; word++) begin
            write(word ^ 6'h20, ~pattern(word ^ 6'h20));
            read(word);
        end

        begin_case("idle cycles with ce low");
        read(6'd5);
        repeat (8) idle();
        read(6'd37);
        idle();
        read(6'd5);

        // The host keeps asking for operations while reset is held
        begin_case("reset in the middle of a write cycle");
        write(6'd50, 4'h7);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        present(WRITE, 6'd51, 4'h1);
        present(READ, 6'd50, 4'h0);
        present(WRITE, 6'd50, 4'h0);
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;
        present_now(READ, 6'd50, 4'h0);
        read(6'd51);

        begin_case("reset in the middle of a read cycle");
        read(6'd37);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;
        present_now(READ, 6'd50, 4'h0);

        begin_case("reset in the low phase, cancelling a read");
        present(READ, 6'd51, 4'h0);
        #(3 * PERIOD / 4 - HOST_DELAY);
        rst_n = 1'b0;
        present(WRITE, 6'd51, 4'h8);
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;
        present_now(WRITE, 6'd52, 4'he);
        read(6'd51);
        read(6'd52);

        // Test mode: the tester pins reach every amplifier
        begin_case("test mode entry, ta_p above ta_n");
        set_tester(TESTER_COMMON + TESTER_SPLIT / 2, TESTER_COMMON - TESTER_SPLIT / 2);
        test_en = 1'b1;
        read(6'd0);
        read(6'd1);
        idle();
        read(6'd2);

        begin_case("test mode, ta_n above ta_p");
        set_tester(TESTER_COMMON - TESTER_SPLIT / 2, TESTER_COMMON + TESTER_SPLIT / 2);
        read(6'd0);
        read(6'd63);

        begin_case("test mode, ta_p above ta_n again");
        set_tester(TESTER_COMMON + TESTER_SPLIT / 2, TESTER_COMMON - TESTER_SPLIT / 2);
        read(6'd4);

        begin_case("test mode exit, reads of the stored words");
        present(READ, 6'd4, 4'h0);
        test_en = 1'b0;
        read(6'd63);
        read(6'd0);
        read(6'd50);
        set_tester(TESTER_COMMON, TESTER_COMMON);

        begin_case("random reads, writes and idle cycles");
        repeat (RANDOM_CYCLES) begin
            case ($unsigned($random(integer_seed)) % 4)
                0: idle();
                1: write($random(integer_seed), $random(integer_seed));
                default: read($random(integer_seed));
            endcase
        end

        begin_case("final read of every word");
        for (int word = 0; word < WORDS; word++)
            read(word);
        idle();
        @(posedge clk);
        @(posedge clk);

        if (checked_reads == 0)
            fail(case_name, "no read was checked");
        $display("seqbench: %0d reads checked", checked_reads);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
