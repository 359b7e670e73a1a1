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

    // Search schedule, in cycles from the first rising edge after reset
    localparam int WARMUP = 256;
    localparam int SETTLE = 150;
    localparam int PROBE = SETTLE + 3;
    localparam int SEARCH_CYCLES = WARMUP + 4 * PROBE + SETTLE;
    localparam int WAIT_LIMIT = SEARCH_CYCLES + 50;
    localparam real NEAR = 0.05e-3;
    localparam real FAR = 10.0e-3;
    localparam int PRINT_LIMIT = 200;

    typedef enum {IDLE, READ, WRITE, CALIBRATE} operation_t;
    typedef enum {RESET, STATIC, SEARCH, DONE} mode_t;

    // Macro pins
    logic clk = 1'b0;
    logic rst_n = 1'bx;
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
    logic trim_auto = 1'b0;
    logic trim_done;
    logic [15:0] trim_q;

    sram64x4 dut (
        .clk, .rst_n, .ce, .we, .addr, .din, .q,
        .trim_en, .trim, .test_en, .ta_p, .ta_n,
        .trim_auto, .trim_done, .trim_q
    );

    always #(PERIOD / 2) clk = ~clk;

    // Sequencer outputs
    wire rclk = dut.u_sequencer.rclk;
    wire wclk = dut.u_sequencer.wclk;
    wire tm = dut.u_sequencer.tm;
    wire [5:0] a = dut.u_sequencer.a;
    wire [3:0] din_l = dut.u_sequencer.din_l;
    wire cal = dut.u_sequencer.cal;
    wire [3:0] half = dut.u_sequencer.half;

    string case_name = "reset";
    string pin_case = "reset";
    int failures = 0;
    int checked_reads = 0;
    int integer_seed = 7;

    logic [3:0] reference [WORDS];
    logic [3:0] last_read = 'x;
    bit read_seen = 1'b0;

    // Print the first failures in full and count the rest
    function automatic void fail(string cycle_case, string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("%0.1f ns: %s: %s", $realtime, cycle_case, message);
        if (failures == PRINT_LIMIT)
            $display("seqbench: further failures are counted, not printed");
    endfunction

    function automatic string describe(operation_t operation);
        case (operation)
            READ: return "a read";
            WRITE: return "a write";
            CALIBRATE: return "a calibration";
            default: return "an idle";
        endcase
    endfunction

    // Offset shift (V) of a trim setting, as the model applies it with trim_en high
    function automatic real shift(logic sign, logic [2:0] code, logic half_bit);
        real well;
        if (code == 0)
            well = 0.0;
        else if (half_bit)
            well = dut.u_analog.half_level[code];
        else
            well = dut.u_analog.tap[code];
        if (sign)
            return -(dut.u_analog.slope_negative * well + dut.u_analog.curvature * well * well);
        return dut.u_analog.slope_positive * well + dut.u_analog.curvature * well * well;
    endfunction

    // Sign and code of a signed index (0 to 14), used with half low
    function automatic logic [3:0] index_code(int index);
        if (index < 7)
            return {1'b1, 3'(7 - index)};
        return {1'b0, 3'(index - 7)};
    endfunction

    // Sign and code of a half-way point (1 to 14), used with half high
    function automatic logic [3:0] point_code(int point);
        if (point <= 7)
            return {1'b1, 3'(8 - point)};
        return {1'b0, 3'(point - 7)};
    endfunction

    // Own offset (V) below which an amplifier reads 1 at a half-way point
    function automatic real boundary(int point);
        logic [3:0] setting;
        setting = point_code(point);
        return -shift(setting[3], setting[2:0], 1'b1);
    endfunction

    // Index that the search must keep: the number of half-way points read as 1
    function automatic int expected_index(real offset);
        int index;
        index = 0;
        for (int point = 1; point <= 14; point++)
            if (offset < boundary(point))
                index++;
        return index;
    endfunction

    // Reference of the search, stepped at every rising edge
    mode_t mode = RESET;
    int search_cycle = 0;
    int probe_index = 0;
    int reference_point [4];
    logic [2:0] votes [4];

    function automatic int trial_bit();
        return probe_index < 4 ? 8 >> probe_index : 0;
    endfunction

    // {half, sign, code} that the reference expects on an amplifier's well
    function automatic logic [4:0] reference_setting(int amplifier);
        int probe;
        if (mode == SEARCH && probe_index < 4) begin
            probe = reference_point[amplifier] | trial_bit();
            if (probe == 15)
                return 5'b0_0000;
            return {1'b1, point_code(probe)};
        end
        return {1'b0, index_code(reference_point[amplifier])};
    endfunction

    // Calibration edge of the present probe (0 to 2), or -1
    function automatic int vote_of(int cycle);
        int offset_in_probe;
        if (probe_index >= 4)
            return -1;
        offset_in_probe = cycle - (WARMUP + probe_index * PROBE + SETTLE);
        return (offset_in_probe >= 0 && offset_in_probe < 3) ? offset_in_probe : -1;
    endfunction

    function automatic void start_reference();
        search_cycle = 0;
        probe_index = 0;
        for (int amplifier = 0; amplifier < 4; amplifier++)
            reference_point[amplifier] = 0;
    endfunction

    // Fold the three votes of each amplifier into its register at the end of a probe
    function automatic void close_probe();
        logic [2:0] three;
        for (int amplifier = 0; amplifier < 4; amplifier++) begin
            three = votes[amplifier];
            if (three[0] & three[1] | three[0] & three[2] | three[1] & three[2])
                reference_point[amplifier] |= trial_bit();
        end
        probe_index++;
    endfunction

    // Check the trim outputs against the reference
    function automatic void check_trim(string cycle_case);
        logic        done_expected;
        logic        cal_expected;
        logic [15:0] codes_expected;
        logic [3:0]  half_expected;
        logic [4:0]  setting;
        half_expected = '0;
        cal_expected = 1'b0;
        if (!rst_n) begin
            done_expected = 1'b0;
            codes_expected = trim;
        end else if (mode == RESET) begin
            done_expected = !(trim_auto && trim_en);
            codes_expected = trim;
        end else if (mode == STATIC) begin
            done_expected = 1'b1;
            codes_expected = trim;
        end else begin
            done_expected = (mode == DONE);
            cal_expected = (mode == SEARCH);
            for (int amplifier = 0; amplifier < 4; amplifier++) begin
                setting = reference_setting(amplifier);
                half_expected[amplifier] = setting[4];
                codes_expected[4 * amplifier +: 4] = setting[3:0];
            end
        end
        if (trim_done !== done_expected)
            fail(cycle_case, $sformatf("trim_done = %b, expected %b", trim_done, done_expected));
        if (cal !== cal_expected)
            fail(cycle_case, $sformatf("cal = %b, expected %b", cal, cal_expected));
        if (trim_q !== codes_expected || half !== half_expected)
            fail(cycle_case, $sformatf("trim_q = %h with half = %b, expected %h with half = %b",
                                       trim_q, half, codes_expected, half_expected));
    endfunction

    // Record every gated clock edge
    real rclk_times[$];
    logic [5:0] rclk_address[$];
    logic rclk_tm[$];
    logic rclk_cal[$];
    real wclk_times[$];
    logic [5:0] wclk_address[$];
    logic [3:0] wclk_data[$];
    logic wclk_tm[$];

    always @(posedge rclk) begin
        rclk_times.push_back($realtime);
        rclk_address.push_back(a);
        rclk_tm.push_back(tm);
        rclk_cal.push_back(cal);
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
        logic host_allowed;
        logic [3:0] decided;
        int vote;
        logic [4:0] setting;
        forever begin
            @(posedge clk);
            start = $realtime;
            cycle_case = pin_case;
            word = addr;
            data = din;
            test_mode = test_en;

            // The host reaches the array only while the codes are final
            host_allowed = mode == STATIC || mode == DONE || mode == RESET && !(trim_auto && trim_en);
            if (!rst_n || !ce || !host_allowed)
                operation = IDLE;
            else if (we)
                operation = WRITE;
            else
                operation = READ;

            // Step the reference search
            vote = -1;
            if (!rst_n) begin
                mode = RESET;
            end else if (mode == RESET) begin
                if (trim_auto && trim_en)
                    mode = SEARCH;
                else
                    mode = STATIC;
                start_reference();
            end else if (mode == SEARCH) begin
                search_cycle++;
                if (!trim_en) begin
                    mode = DONE;
                    probe_index = 4;
                    for (int amplifier = 0; amplifier < 4; amplifier++)
                        reference_point[amplifier] = 7;
                end else if (search_cycle == SEARCH_CYCLES) begin
                    mode = DONE;
                end else begin
                    if (probe_index < 4 && search_cycle == WARMUP + (probe_index + 1) * PROBE)
                        close_probe();
                    vote = vote_of(search_cycle);
                    if (vote >= 0)
                        operation = CALIBRATE;
                end
            end

            #(ACCESS);
            q_at_access = q;

            // Every amplifier decides on zero differential at its probe. Take the
            // offsets now, before the bench moves them for the next read. With
            // trim_en low the string is off and no well is biased.
            if (operation == CALIBRATE) begin
                for (int amplifier = 0; amplifier < 4; amplifier++) begin
                    setting = trim_en ? reference_setting(amplifier) : 5'b0_0000;
                    decided[amplifier] = dut.u_analog.offset_amp[amplifier]
                                         + shift(setting[3], setting[2:0], setting[4]) < 0.0;
                    votes[amplifier][vote] = decided[amplifier] && setting != 5'b0_0000;
                end
            end
            #(PERIOD - ACCESS - SAMPLE_EARLY);

            count = 0;
            while (rclk_times.size() > 0) begin
                if (rclk_times[0] < start)
                    fail(cycle_case, $sformatf("rclk rose at %0.2f ns, before the clock edge", rclk_times[0]));
                else
                    count++;
                discard = rclk_times.pop_front();
            end
            if (count != (operation == READ || operation == CALIBRATE))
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

            // Gated clocks open their own cycle's address. A calibration read
            // needs no address but must keep test mode off.
            while (rclk_address.size() > 0) begin
                if (operation != CALIBRATE && rclk_address[0] !== word)
                    fail(cycle_case, $sformatf("rclk rose with a = %0d in a read of word %0d",
                                               rclk_address[0], word));
                if (operation == CALIBRATE && rclk_tm[0] !== 1'b1)
                    fail(cycle_case, $sformatf("rclk rose with tm = %b in a calibration read", rclk_tm[0]));
                else if (operation != CALIBRATE && rclk_tm[0] !== test_mode)
                    fail(cycle_case, $sformatf("rclk rose with tm = %b, test_en was %b",
                                               rclk_tm[0], test_mode));
                if (rclk_cal[0] !== (operation == CALIBRATE))
                    fail(cycle_case, $sformatf("rclk rose with cal = %b in %s cycle",
                                               rclk_cal[0], describe(operation)));
                word_dropped = rclk_address.pop_front();
                dropped = rclk_tm.pop_front();
                dropped = rclk_cal.pop_front();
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
            if (operation == CALIBRATE) begin
                if (q_at_access !== decided)
                    fail(cycle_case, $sformatf("q = %h at %0.1f ns after clk, expected %h in calibration read %0d of probe %0d",
                                               q_at_access, ACCESS, decided, vote + 1, probe_index + 1));
                last_read = decided;
                read_seen = 1'b1;
            end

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

            check_trim(cycle_case);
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

    // Search stimulus
    real planned [4];
    bit busy_host = 1'b0;
    int release_edge = 0;
    int edge_count = 0;

    always @(posedge clk) edge_count++;

    // Give each amplifier its offset (V) for the next search
    task automatic plan_offsets(real first, real second, real third, real fourth);
        planned[0] = first;
        planned[1] = second;
        planned[2] = third;
        planned[3] = fourth;
        for (int amplifier = 0; amplifier < 4; amplifier++)
            dut.u_analog.offset_amp[amplifier] = planned[amplifier];
    endtask

    // Reset for two cycles after an idle one, and release with the given mode pins
    task automatic reset_with(logic automatic_trim, logic enable);
        present(IDLE, 6'd0, 4'h0);
        present(IDLE, 6'd0, 4'h0);
        rst_n = 1'b0;
        repeat (2) present(IDLE, 6'd0, 4'h0);
        @(posedge clk);
        #(HOST_DELAY);
        trim_auto = automatic_trim;
        trim_en = enable;
        rst_n = 1'b1;
        release_edge = edge_count;
    endtask

    // One host cycle while the search runs: idle, or reads and writes in test mode
    task automatic host_cycle();
        if (!busy_host) begin
            present(IDLE, 6'd0, 4'h0);
        end else begin
            test_en = 1'b1;
            if ($random(integer_seed) & 1)
                write($random(integer_seed), $random(integer_seed));
            else
                read($random(integer_seed));
        end
    endtask

    // Run host cycles until trim_done, then read a stored word in the next cycle
    task automatic await_done();
        int waited;
        waited = 0;
        while (!trim_done && waited < WAIT_LIMIT) begin
            host_cycle();
            waited++;
        end
        test_en = 1'b0;
        if (!trim_done) begin
            fail(case_name, $sformatf("trim_done still low %0d cycles after reset", waited));
        end else begin
            $display("seqbench: trim_done rose %0d cycles after the first edge (expected %0d)",
                     edge_count - release_edge - 1, SEARCH_CYCLES);
            present_now(READ, 6'd37, 4'h0);
        end
    endtask

    // Compare the kept codes with those the offsets call for
    task automatic check_codes(logic aborted);
        int index;
        logic [3:0] expected;
        for (int amplifier = 0; amplifier < 4; amplifier++) begin
            index = aborted ? 7 : expected_index(planned[amplifier]);
            expected = index_code(index);
            $display("seqbench:   amplifier %0d at %0.3f mV keeps index %0d (sign %0d, code %0d), trim_q gives sign %0d, code %0d, half %0d",
                     amplifier, planned[amplifier] * 1.0e3, index, expected[3], expected[2:0],
                     trim_q[4 * amplifier + 3], trim_q[4 * amplifier +: 3], half[amplifier]);
            if (trim_q[4 * amplifier +: 4] !== expected || half[amplifier] !== 1'b0)
                fail(case_name, $sformatf("amplifier %0d kept trim_q = %h, half = %b, expected %h",
                                          amplifier, trim_q[4 * amplifier +: 4], half[amplifier], expected));
        end
    endtask

    // Full search from reset with the planned offsets
    task automatic search();
        reset_with(1'b1, 1'b1);
        await_done();
        check_codes(1'b0);
    endtask

    // Wait a number of host cycles from the release
    task automatic host_cycles_until(int cycle);
        while (edge_count - release_edge - 1 < cycle)
            host_cycle();
    endtask

    // Move one amplifier in each calibration read so that it decides against
    // the other two reads of its probe. Offsets change in the low phase, away
    // from the amplifiers' decisions.
    task automatic disturb_votes();
        int next;
        int probe;
        int vote;
        real now;
        real saved [4];
        logic [3:0] moved;
        moved = '0;
        @(posedge clk);
        while (edge_count - release_edge - 1 < WARMUP + 4 * PROBE) begin
            #(PERIOD / 2 + 2.0);
            for (int amplifier = 0; amplifier < 4; amplifier++)
                if (moved[amplifier])
                    dut.u_analog.offset_amp[amplifier] = saved[amplifier];
            moved = '0;
            next = edge_count - release_edge;
            probe = (next - WARMUP - SETTLE) / PROBE;
            vote = (next - WARMUP - SETTLE) % PROBE;
            if (next >= WARMUP + SETTLE && probe < 4 && vote < 3) begin
                for (int amplifier = 0; amplifier < 4; amplifier++) begin
                    if ((amplifier + probe) % 3 == vote) begin
                        saved[amplifier] = dut.u_analog.offset_amp[amplifier];
                        now = shift(trim_q[4 * amplifier + 3], trim_q[4 * amplifier +: 3], half[amplifier]);
                        dut.u_analog.offset_amp[amplifier] =
                            (saved[amplifier] + now < 0.0) ? 2.0e-3 - now : -2.0e-3 - now;
                        moved[amplifier] = 1'b1;
                    end
                end
            end
            @(posedge clk);
        end
    endtask

    // Stimulus
    initial begin
        // Hold reset from power-up. The fall from x reaches the registers'
        // asynchronous reset, which a variable that starts at 0 would not.
        #0 rst_n = 1'b0;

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

        // Power-up trim search
        begin_case("search: a boundary on each side of every half-way point");
        for (int round = 0; round < 7; round++) begin
            int point;
            real offsets [4];
            for (int amplifier = 0; amplifier < 4; amplifier++) begin
                point = (4 * round + amplifier) / 2 + 1;
                offsets[amplifier] = boundary(point) + ((amplifier % 2) ? NEAR : -NEAR);
            end
            $display("seqbench: search %0d of 7, half-way points %0d and %0d, just below and just above each",
                     round + 1, 2 * round + 1, 2 * round + 2);
            plan_offsets(offsets[0], offsets[1], offsets[2], offsets[3]);
            search();
            read(6'd37);
        end

        begin_case("search: offsets beyond the range on both sides");
        plan_offsets(boundary(1) + FAR, boundary(14) - FAR, dut.u_analog.offset_own, -1.0e-3);
        search();

        begin_case("search: one vote of three against the others at every probe");
        plan_offsets(-7.3e-3, 4.1e-3, 12.6e-3, -15.2e-3);
        reset_with(1'b1, 1'b1);
        fork
            disturb_votes();
            await_done();
        join
        check_codes(1'b0);

        begin_case("search: ce and test_en high during the search");
        plan_offsets(3.3e-3, -9.9e-3, 20.0e-3, -0.8e-3);
        busy_host = 1'b1;
        search();
        busy_host = 1'b0;
        read(6'd37);
        for (int word = 0; word < WORDS; word++)
            read(word);

        begin_case("search: rst_n low during a calibration read");
        plan_offsets(-3.0e-3, 8.0e-3, -21.0e-3, 1.5e-3);
        reset_with(1'b1, 1'b1);
        host_cycles_until(WARMUP + PROBE + SETTLE + 1);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        present(IDLE, 6'd0, 4'h0);
        @(posedge clk);
        #(HOST_DELAY);
        rst_n = 1'b1;
        release_edge = edge_count;
        $display("seqbench: search started again");
        await_done();
        check_codes(1'b0);

        begin_case("search: rst_n low in a settling cycle");
        reset_with(1'b1, 1'b1);
        host_cycles_until(100);
        reset_with(1'b1, 1'b1);
        await_done();
        check_codes(1'b0);

        begin_case("search: trim_auto falls and rises during the search");
        plan_offsets(6.0e-3, -6.0e-3, 0.2e-3, -25.0e-3);
        reset_with(1'b1, 1'b1);
        host_cycles_until(300);
        trim_auto = 1'b0;
        host_cycles_until(700);
        trim_auto = 1'b1;
        host_cycles_until(800);
        trim_auto = 1'b0;
        await_done();
        check_codes(1'b0);

        begin_case("search: trim_auto and trim_en change after the search");
        repeat (3) idle();
        trim_auto = 1'b1;
        repeat (3) idle();
        trim_en = 1'b0;
        trim = 16'h9c5a;
        read(6'd5);
        idle();
        trim_en = 1'b1;
        trim_auto = 1'b0;
        read(6'd6);
        repeat (3) idle();
        check_codes(1'b0);
        trim = '0;

        begin_case("search: trim_en falls during the search");
        plan_offsets(-11.0e-3, 11.0e-3, -2.0e-3, 2.0e-3);
        reset_with(1'b1, 1'b1);
        host_cycles_until(WARMUP + 2 * PROBE + 40);
        trim_en = 1'b0;
        present(IDLE, 6'd0, 4'h0);
        if (trim_done !== 1'b1)
            fail(case_name, "trim_done stayed low after trim_en fell");
        check_codes(1'b1);
        read(6'd37);
        trim_en = 1'b1;
        repeat (4) idle();
        check_codes(1'b1);
        read(6'd38);

        begin_case("search: trim_en falls in a calibration read");
        reset_with(1'b1, 1'b1);
        host_cycles_until(WARMUP + SETTLE);
        trim_en = 1'b0;
        present(IDLE, 6'd0, 4'h0);
        check_codes(1'b1);
        trim_en = 1'b1;

        begin_case("static reset with trim_en low and trim_auto high");
        reset_with(1'b1, 1'b0);
        present_now(WRITE, 6'd40, 4'h3);
        trim_en = 1'b1;
        read(6'd40);
        repeat (3) idle();

        begin_case("static reset: write in the first cycle, then trim_auto rises");
        trim = 16'h3a71;
        reset_with(1'b0, 1'b1);
        present_now(WRITE, 6'd41, 4'hd);
        read(6'd41);
        trim_auto = 1'b1;
        repeat (3) idle();
        read(6'd41);
        trim = 16'h0000;
        read(6'd40);

        begin_case("search mode: a write in the first cycle after reset is dropped");
        plan_offsets(0.3e-3, -0.3e-3, 0.3e-3, -0.3e-3);
        reset_with(1'b1, 1'b1);
        present_now(WRITE, 6'd42, ~reference[42]);
        await_done();
        check_codes(1'b0);
        read(6'd42);

        begin_case("static mode after a search");
        reset_with(1'b0, 1'b1);
        present_now(WRITE, 6'd43, 4'h6);
        read(6'd43);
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
