// Pin events into the sram64x4 model

`timescale 1ns / 1fs

module stimulus_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [5:0]  addr = '0;
    logic [3:0]  din = '0;
    logic [3:0]  q;
    logic        trim_en = 1'b0;
    logic [15:0] trim = '0;
    logic        test_en = 1'b0;
    real         ta_p = 0.0;
    real         ta_n = 0.0;
    logic        trim_auto = 1'b0;
    logic        trim_done;
    logic [15:0] trim_q;

    sram64x4 dut (.*);

    // Apply one event. Digital pins take 0 or 1, and the tester pins a level in volts.
    task automatic apply(input string pin, input real value);
        int index;
        if (pin == "ta_p")
            ta_p = value;
        else if (pin == "ta_n")
            ta_n = value;
        else if (value != 0.0 && value != 1.0)
            $fatal(1, "stimulus: %s takes 0 or 1, not %g", pin, value);
        else if (pin == "clk")
            clk = value != 0.0;
        else if (pin == "rst_n")
            rst_n = value != 0.0;
        else if (pin == "ce")
            ce = value != 0.0;
        else if (pin == "we")
            we = value != 0.0;
        else if (pin == "test_en")
            test_en = value != 0.0;
        else if (pin == "trim_en")
            trim_en = value != 0.0;
        else if (pin == "trim_auto")
            trim_auto = value != 0.0;
        else if ($sscanf(pin, "addr%d", index) == 1 && index >= 0 && index < 6)
            addr[index] = value != 0.0;
        else if ($sscanf(pin, "din%d", index) == 1 && index >= 0 && index < 4)
            din[index] = value != 0.0;
        else if ($sscanf(pin, "trim%d", index) == 1 && index >= 0 && index < 16)
            trim[index] = value != 0.0;
        else
            $fatal(1, "stimulus: no pin %s", pin);
    endtask

    // Play the events file, lines of 'time_ns pin value' in rising time, the last one 'time_ns end 0'
    initial begin
        string file;
        string pin;
        int    handle;
        int    fields;
        real   time_ns;
        real   value;
        // Hold reset from power-up. The fall from x reaches the registers'
        // asynchronous reset, which a variable that starts at 0 would not.
        #0 rst_n = 1'b0;

        if (!$value$plusargs("events=%s", file))
            $fatal(1, "stimulus: no +events=FILE given");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "stimulus: cannot open %s", file);
        forever begin
            fields = $fscanf(handle, "%f %s %f\n", time_ns, pin, value);
            if (fields != 3)
                $fatal(1, "stimulus: unreadable event in %s after %0.3f ns", file, $realtime);
            if (time_ns < $realtime)
                $fatal(1, "stimulus: event at %0.3f ns comes after %0.3f ns", time_ns, $realtime);
            #(time_ns - $realtime);
            if (pin == "end") begin
                $display("end %0.6f", $realtime);
                $finish;
            end
            apply(pin, value);
        end
    end

    always @(posedge clk) $display("clk %0.6f", $realtime);
    always @(q) $display("q %0.6f %b", $realtime, q);

endmodule
