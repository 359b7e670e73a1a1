// sram64x4 real-number model

`timescale 1ns / 1fs

module sram64x4 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [5:0]  addr,
    input  logic [3:0]  din,
    output logic [3:0]  q,
    input  logic        trim_en,
    input  logic [15:0] trim,
    input  logic        test_en,
    input  real         ta_p,
    input  real         ta_n,
    input  logic        trim_auto,
    output logic        trim_done,
    output logic [15:0] trim_q
);

    logic       rclk;
    logic       wclk;
    logic       tm;
    logic       rd_en;
    logic [5:0] a;
    logic [3:0] din_l;
    logic       cal;
    logic [3:0] half;

    sequencer u_sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .ce      (ce),
        .we      (we),
        .addr    (addr),
        .din     (din),
        .test_en   (test_en),
        .trim_auto (trim_auto),
        .trim_en   (trim_en),
        .trim      (trim),
        .q         (q),
        .rclk      (rclk),
        .wclk      (wclk),
        .tm        (tm),
        .rd_en     (rd_en),
        .a         (a),
        .din_l     (din_l),
        .cal       (cal),
        .half      (half),
        .trim_q    (trim_q),
        .trim_done (trim_done)
    );

    sram64x4_analog u_analog (
        .rclk    (rclk),
        .wclk    (wclk),
        .tm      (tm),
        .rd_en   (rd_en),
        .a       (a),
        .din_l   (din_l),
        .cal     (cal),
        .trim_en (trim_en),
        .trim_q  (trim_q),
        .half    (half),
        .ta_p    (ta_p),
        .ta_n    (ta_n),
        .q       (q)
    );

endmodule


module sram64x4_analog (
    input  logic        rclk,
    input  logic        wclk,
    input  logic        tm,
    input  logic        rd_en,
    input  logic [5:0]  a,
    input  logic [3:0]  din_l,
    input  logic        cal,
    input  logic        trim_en,
    input  logic [15:0] trim_q,
    input  logic [3:0]  half,
    input  real         ta_p,
    input  real         ta_n,
    output logic [3:0]  q
);

    localparam int WORDS = 64;
    localparam int BITS = 4;

    // Parameters, in ns, uA, fF, V and mV as their names say
    string params_file;
    real   vdd;
    real   clk_rclk;
    real   rclk_wl_en;
    real   wclk_wl_en;
    real   wl_en_wordline;
    real   rclk_sae;
    real   write_pulse;
    real   cell_current;
    real   line_capacitance;
    real   line_floor;
    real   resolve_t0;
    real   resolve_tau;
    real   resolve_v1;
    real   latch_rise;
    real   latch_fall;
    real   offset_own;
    real   slope_positive;
    real   slope_negative;
    real   curvature;
    real   tap [1:7];
    real   half_level [1:7];
    real   offset_amp [BITS];
    logic  loaded = 1'b0;

    logic [BITS-1:0] memory [WORDS];
    logic            rclk_late = 1'b0;
    logic            wclk_late = 1'b0;
    logic            sae = 1'b0;

    // Read one parameter. Every lookup reads the whole file, so a name given twice,
    // missing or not a plain number stops the run.
    function automatic real param(input string name);
        int    handle;
        int    count;
        int    fields;
        string line;
        string key;
        string rest;
        real   value;
        real   found;
        handle = $fopen(params_file, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", params_file);
        count = 0;
        while ($fgets(line, handle) > 0) begin
            key = "";
            rest = "";
            fields = $sscanf(line, "%s = %f %s", key, value, rest);
            if (key == name) begin
                if (fields != 2 || value != value || value > 1.0e30 || value < -1.0e30)
                    $fatal(1, "model: %s in %s is not a number: %s", name, params_file, line);
                found = value;
                count++;
            end
        end
        $fclose(handle);
        if (count != 1)
            $fatal(1, "model: %s appears %0d times in %s", name, count, params_file);
        return found;
    endfunction

    // load parameters
    initial begin : load
        real own_mv;
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "model: no +params=FILE given");
        vdd              = param("vdd_v");
        clk_rclk         = param("clk_rclk_ns");
        rclk_wl_en       = param("rclk_wl_en_ns");
        wclk_wl_en       = param("wclk_wl_en_ns");
        wl_en_wordline   = param("wl_en_wordline_ns");
        rclk_sae         = param("rclk_sae_ns");
        write_pulse      = param("write_pulse_ns");
        cell_current     = param("cell_current_ua");
        line_capacitance = param("line_capacitance_ff");
        line_floor       = param("line_floor_mv") * 1.0e-3;
        resolve_t0       = param("resolve_t0_ns");
        resolve_tau      = param("resolve_tau_ns");
        resolve_v1       = param("resolve_v1_mv") * 1.0e-3;
        latch_rise       = param("latch_rise_ns");
        latch_fall       = param("latch_fall_ns");
        offset_own       = param("offset_own_mv") * 1.0e-3;
        slope_positive   = param("body_slope_positive");
        slope_negative   = param("body_slope_negative");
        curvature        = param("body_curvature_per_v");
        for (int code = 1; code <= 7; code++) begin
            tap[code] = param($sformatf("tap%0d_mv", code)) * 1.0e-3;
            half_level[code] = param($sformatf("half%0d_mv", code)) * 1.0e-3;
        end

        // Give an amplifier its own offset with +offsetN_mv=VALUE
        for (int amplifier = 0; amplifier < BITS; amplifier++) begin
            if ($value$plusargs($sformatf("offset%0d_mv=%%f", amplifier), own_mv))
                offset_amp[amplifier] = own_mv * 1.0e-3;
            else
                offset_amp[amplifier] = offset_own;
        end

        if (line_capacitance <= 0.0 || resolve_tau <= 0.0 || resolve_v1 <= 0.0)
            $fatal(1, "model: line_capacitance_ff, resolve_tau_ns and resolve_v1_mv must be positive");
        loaded = 1'b1;
    end

    // Offset of an amplifier at its trim setting. The selected tap, or with half high the
    // half-way node below it, forward-biases the well of inp (sign 1, offset down) or of
    // inn (sign 0, offset up). With trim_en low the string carries no current and every
    // node sits at vss.
    function automatic real offset(input int amplifier);
        logic       sign;
        logic [2:0] code;
        real        well;
        sign = trim_q[4 * amplifier + 3];
        code = trim_q[4 * amplifier +: 3];
        if (!trim_en || code == 0)
            well = 0.0;
        else if (half[amplifier])
            well = half_level[code];
        else
            well = tap[code];
        if (sign)
            return offset_amp[amplifier] - (slope_negative * well + curvature * well * well);
        return offset_amp[amplifier] + slope_positive * well + curvature * well * well;
    endfunction

    // Check the bits one part at a time, because Icarus misjudges $isunknown of a
    // concatenation that holds an indexed part-select.
    function automatic logic trim_known(input int amplifier);
        logic [3:0] bits;
        logic       selected;
        bits = trim_q[4 * amplifier +: 4];
        selected = half[amplifier];
        return !$isunknown(bits) && !$isunknown(selected) && !$isunknown(trim_en);
    endfunction

    // Data-line split inp - inn after the wordline was open for a time (ns). The cell
    // discharges one line at I / C, and the PMOS read mux passes it no lower than the
    // line floor. A stored 1 pulls dlb.
    function automatic real line_split(input logic stored, input real open_ns);
        real swing;
        swing = cell_current / line_capacitance * (open_ns > 0.0 ? open_ns : 0.0);
        if (swing > vdd - line_floor)
            swing = vdd - line_floor;
        return stored ? swing : -swing;
    endfunction

    // Time from sae to the amplifier's decision (ns)
    function automatic real resolve_time(input real split);
        real size;
        size = split < 0.0 ? -split : split;
        if (size < 1.0e-9)
            size = 1.0e-9;
        return resolve_t0 + resolve_tau * $ln(1.0 + resolve_v1 / size);
    endfunction

    // Gated clocks after the sequencer's clock gates and buffers
    always @(rclk) rclk_late <= #(clk_rclk) rclk;
    always @(wclk) wclk_late <= #(clk_rclk) wclk;

    // Sense enable fires rclk_sae after the gated clock if rclk is still high, and falls
    // with rclk, which resets the amplifiers.
    always @(posedge rclk_late) begin
        wait (loaded);
        #(rclk_sae);
        if (rclk_late)
            sae = 1'b1;
    end

    always @(negedge rclk_late) sae = 1'b0;

    // Decide each bit. Wordlines stay off in test mode, where the tester pins reach every
    // amplifier, and with neither the read mux nor the test switch on both inputs sit at vdd.
    // A calibration cycle keeps the wordlines off and holds both inputs at the calibration
    // level, so every amplifier decides on zero differential.
    for (genvar amplifier = 0; amplifier < BITS; amplifier++) begin : sense_amplifier
        real  split;
        real  difference;
        real  resolving;
        logic known;
        logic stored;

        always @(posedge sae) begin : decision
            stored = memory[a][amplifier];
            if (cal !== 1'b0) begin
                split = 0.0;
                known = cal === 1'b1;
            end else if (tm) begin
                split = ta_p - ta_n;
                known = 1'b1;
            end else if (rd_en) begin
                split = line_split(stored, rclk_sae - rclk_wl_en - wl_en_wordline);
                known = !$isunknown(stored);
            end else begin
                split = 0.0;
                known = 1'b1;
            end
            difference = split - offset(amplifier);
            known = known && trim_known(amplifier);
            resolving = resolve_time(difference);

            // An amplifier reset by the fall of sae before it decides leaves q as it was
            fork : race
                begin
                    #(resolving);
                    if (!known)
                        q[amplifier] <= 1'bx;
                    else if (difference > 0.0)
                        q[amplifier] <= #(latch_rise) 1'b1;
                    else
                        q[amplifier] <= #(latch_fall) 1'b0;
                    disable race;
                end
                begin
                    @(negedge sae);
                    disable race;
                end
            join
        end
    end

    // Write: the word takes din_l while its wordline is open, unless tm holds wl_en low
    always @(posedge wclk_late) begin : write
        logic [5:0] word;
        logic [3:0] data;
        word = a;
        data = din_l;
        #(wclk_wl_en + wl_en_wordline);
        if (!tm && wclk_late) begin
            #(write_pulse);
            if ($isunknown(word))
                for (int k = 0; k < WORDS; k++)
                    memory[k] = 'x;
            else
                memory[word] = data;
        end
    end

    initial q = 'x;

endmodule
