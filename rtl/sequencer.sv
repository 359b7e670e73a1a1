// Read and write sequencer

module sequencer #(
    parameter bit POWER_UP_SEARCH = 1'b1,
    parameter int SETTLE_CYCLES = 150,
    parameter int WARMUP_CYCLES = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [5:0]  addr,
    input  logic [3:0]  din,
    input  logic        test_en,
    input  logic        trim_auto,
    input  logic        trim_en,
    input  logic [15:0] trim,
    input  logic [3:0]  q,
    output logic        rclk,
    output logic        wclk,
    output logic        tm,
    output logic        rd_en,
    output logic [5:0]  a,
    output logic [3:0]  din_l,
    output logic        cal,
    output logic [3:0]  half,
    output logic [15:0] trim_q,
    output logic        trim_done
);

    localparam int PROBE_CYCLES = SETTLE_CYCLES + 3;
    localparam int FIRST_CYCLES = WARMUP_CYCLES + PROBE_CYCLES;
    localparam int COUNT_BITS = $clog2(FIRST_CYCLES);

    logic read_enable;
    logic write_enable;
    logic read_gated;
    logic write_gated;
    logic [10:0] captured_in;
    logic [10:0] captured_out;
    logic        clock;

    logic tester;
    logic search_asked;
    logic self_trim;
    logic settled;
    logic cut_short;
    logic searching;
    logic use_search;
    logic search_clock;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] trial;
    logic tail;
    logic fire;
    logic finish;

    // Drive every clock pin from one buffer. A tree of buffers switched more
    // capacitance for the same few clock pins.
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A (clk),
        .X (clock)
    );

    // Capture inputs while clk is low. Kit reset latches are placed by hand
    // because Yosys does not recover the reset from an inferred latch.
    for (genvar i = 0; i < 11; i++) begin : input_latch
        sky130_fd_sc_hd__dlrtn_1 latch (
            .D       (captured_in[i]),
            .GATE_N  (clock),
            .RESET_B (rst_n),
            .Q       (captured_out[i])
        );
    end

    // Hold the tester off until the codes are final. A calibration read
    // holds tm high as well, so the read mux and the data-line precharge
    // stay off and the test switch puts the calibration level on the inputs.
    assign captured_in  = {test_en & trim_done, din, addr};
    assign {tester, din_l, a} = captured_out;
    assign tm = tester | cal;

    assign rd_en = ~tm;

    // Take the gate enables from the pins. The gate's own latch holds the
    // enable through the high phase, so an enable registered on the rising
    // edge would run a cycle late.
    assign read_enable  = rst_n & ce & ~we;
    assign write_enable = rst_n & ce & we;

    // Gate the clocks
    sky130_fd_sc_hd__dlclkp_1 read_gate (
        .CLK  (clock),
        .GATE (read_enable & trim_done | fire),
        .GCLK (read_gated)
    );

    sky130_fd_sc_hd__dlclkp_1 write_gate (
        .CLK  (clock),
        .GATE (write_enable & trim_done),
        .GCLK (write_gated)
    );

    // Buffer the gated clocks
    sky130_fd_sc_hd__clkbuf_4 read_buffer (
        .A (read_gated),
        .X (rclk)
    );

    sky130_fd_sc_hd__clkbuf_4 write_buffer (
        .A (write_gated),
        .X (wclk)
    );

    // Take the mode at the first rising edge after reset. Before that edge
    // neither register is set, and trim_done follows the mode pins so that
    // a static macro works from the rise of rst_n. trim_en low during the
    // search ends it with every code at 0.
    // A macro built without the search ignores trim_auto, and synthesis
    // removes the search's registers
    assign search_asked = POWER_UP_SEARCH & trim_auto & trim_en;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            self_trim <= 1'b0;
            settled <= 1'b0;
            cut_short <= 1'b0;
        end else if (!settled) begin
            self_trim <= self_trim | search_asked;
            settled <= self_trim ? finish | ~trim_en : ~search_asked;
            cut_short <= self_trim & ~trim_en;
        end
    end

    // A macro built without the search is settled whenever rst_n is high, so
    // its mode register drops out and stops loading the clock
    assign searching = self_trim & ~settled;
    assign use_search = self_trim & ~cut_short;
    assign trim_done = POWER_UP_SEARCH ? settled | rst_n & ~self_trim & ~search_asked : rst_n;
    assign cal = searching;

    // Clock the search only while it runs
    sky130_fd_sc_hd__dlclkp_1 search_gate (
        .CLK  (clock),
        .GATE (searching),
        .GCLK (search_clock)
    );

    // Schedule. count runs down through each probe, whose last three cycles
    // are calibration reads, and trial marks the bit under test. The warm-up
    // is added to the first probe, and the chosen taps settle once trial is
    // empty.
    always_ff @(posedge search_clock or negedge rst_n) begin
        if (!rst_n) begin
            count <= COUNT_BITS'(FIRST_CYCLES - 1);
            trial <= 4'b1000;
        end else if (count == 0) begin
            count <= COUNT_BITS'(PROBE_CYCLES - 1);
            trial <= trial >> 1;
        end else begin
            count <= count - 1'b1;
        end
    end

    assign tail = count < 4;
    assign fire = searching & |trial & tail & |count[1:0] & trim_en;
    assign finish = ~|trial & tail & &count[1:0];

    // One successive-approximation register per amplifier
    for (genvar i = 0; i < 4; i++) begin : amplifier
        logic [3:0] point;
        logic [3:0] setting;
        logic       top;
        logic       decision;
        logic       first_vote;
        logic       agree;
        logic       step_up;
        logic [2:0] code;

        // Probe 15 has no half-way point and counts as 0
        assign setting = point | trial;
        assign top = trial[0] & &point[3:1];
        assign decision = q[i] & ~top;
        assign first_vote = |(point & trial);

        // Keep the first decision in the bit under test, note whether the
        // second agrees, and let the third decide a split vote
        always_ff @(posedge search_clock or negedge rst_n) begin
            if (!rst_n) begin
                point <= 4'd0;
                agree <= 1'b0;
            end else if (|trial & tail) begin
                if (count[1:0] == 2'd2 || count[1:0] == 2'd0 && !agree)
                    point <= point & ~trial | trial & {4{decision}};
                if (count[1:0] == 2'd1)
                    agree <= decision == first_vote;
            end
        end

        // Map the signed index to sign, code and half. A search cut short
        // grounds both wells. The static code passes through reset, so the
        // wells hold their taps from power-up.
        assign half[i] = use_search & |trial & ~top;
        assign step_up = half[i] | setting[3];
        assign code = (setting[2:0] ^ {3{~setting[3]}}) + {2'b00, step_up};

        assign trim_q[4 * i +: 4] = use_search ? {~setting[3] & |code, code}
                                               : trim[4 * i +: 4] & {4{~self_trim}};
    end

endmodule
