// Read and write sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ce,
    input  logic       we,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    input  logic       test_en,
    output logic       rclk,
    output logic       wclk,
    output logic       tm,
    output logic       rd_en,
    output logic [5:0] a,
    output logic [3:0] din_l
);

    logic read_enable;
    logic write_enable;
    logic read_gated;
    logic write_gated;
    logic [10:0] captured_in;
    logic [10:0] captured_out;

    // Capture inputs while clk is low. Kit reset latches are placed by hand
    // because Yosys does not recover the reset from an inferred latch.
    for (genvar i = 0; i < 11; i++) begin : input_latch
        sky130_fd_sc_hd__dlrtn_1 latch (
            .D       (captured_in[i]),
            .GATE_N  (clk),
            .RESET_B (rst_n),
            .Q       (captured_out[i])
        );
    end

    assign captured_in  = {test_en, din, addr};
    assign {tm, din_l, a} = captured_out;

    assign rd_en = ~tm;

    // Take the gate enables from the pins. The gate's own latch holds the
    // enable through the high phase, so an enable registered on the rising
    // edge would run a cycle late.
    assign read_enable  = rst_n & ce & ~we;
    assign write_enable = rst_n & ce & we;

    // Gate the clocks
    sky130_fd_sc_hd__dlclkp_1 read_gate (
        .CLK  (clk),
        .GATE (read_enable),
        .GCLK (read_gated)
    );

    sky130_fd_sc_hd__dlclkp_1 write_gate (
        .CLK  (clk),
        .GATE (write_enable),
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

endmodule
