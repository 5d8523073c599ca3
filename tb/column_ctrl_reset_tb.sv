`timescale 1ns/1ps

// column_ctrl reset test

module column_ctrl_reset_tb;

    logic       clk, rst_n, cs, we, din, wl_in, sae_in, dout;
    logic [4:0] addr;
    wire        pre, we_b, din_b, sae_b, q;
    wire [15:0] wl_b;
    wire [1:0]  rsel, wsel_b;

    column_ctrl dut (.*);

    // Judge the outputs 5 ns after each step, once an edge has passed the
    // delay chain, which takes 1.7 ns at the slow corner
    localparam real SETTLE = 5.0;

    // Output levels while reset is held: precharge on, every word line,
    // write enable, write select and SAE off, no column read, DIN low, q low
    localparam logic [24:0] RESET_LEVELS = {1'b1, 16'hffff, 2'b00, 1'b1, 2'b11, 1'b1, 1'b1, 1'b0};

    string sdf;
    integer unknown_outputs = 0;
    integer reset_failures = 0;
    integer checks = 0;

    function automatic logic [24:0] outputs();
        return {pre, wl_b, rsel, we_b, wsel_b, din_b, sae_b, q};
    endfunction

    function automatic string bit_name(input int index);
        if (index == 24) return "pre";
        if (index >= 8) return $sformatf("wl_b[%0d]", index - 8);
        if (index >= 6) return $sformatf("rsel[%0d]", index - 6);
        if (index == 5) return "we_b";
        if (index >= 3) return $sformatf("wsel_b[%0d]", index - 3);
        if (index == 2) return "din_b";
        if (index == 1) return "sae_b";
        return "q";
    endfunction

    // Count unknown outputs, and outputs off their reset level while reset is held
    task automatic check(input string step, input bit in_reset);
        logic [24:0] levels;
        levels = outputs();
        checks++;
        for (int index = 0; index < 25; index++) begin
            if ($isunknown(levels[index])) begin
                unknown_outputs++;
                $display("unknown: %s is %b at %0.3f ns, %s", bit_name(index), levels[index],
                         $realtime, step);
            end else if (in_reset && levels[index] !== RESET_LEVELS[index]) begin
                reset_failures++;
                $display("failure: %s is %b at %0.3f ns, %s", bit_name(index), levels[index],
                         $realtime, step);
            end
        end
    endtask

    // Run idle cycles with the strobes, judging every half cycle. DOUT stays
    // unknown, as the column's output latch is after power-up.
    task automatic idle_cycles(input int count);
        for (int cycle = 0; cycle < count; cycle++) begin
            clk = 1'b1;
            #5.0 check("idle cycle, clk high", 1'b0);
            clk = 1'b0;
            #2.7 wl_in = 1'b1;
            #0.35 sae_in = 1'b1;
            #1.0 sae_in = 1'b0;
            #0.15 wl_in = 1'b0;
            #0.8 check("idle cycle, clk low", 1'b0);
        end
    endtask

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("reset: annotating %s", sdf);
            $sdf_annotate(sdf, dut);
        end

        // Every input unknown, then reset with no clock edge
        {clk, rst_n, cs, we, din, wl_in, sae_in, dout, addr} = 'x;
        #2.0 rst_n = 1'b0;
        #SETTLE check("reset held, clk unknown", 1'b1);
        clk = 1'b0;
        #SETTLE check("reset held, clk low", 1'b1);
        clk = 1'b1;
        #SETTLE check("reset held, clk high", 1'b1);

        // Release with clk high and the other inputs still unknown
        rst_n = 1'b1;
        #SETTLE check("released with clk high, no clock edge", 1'b0);

        // Reset again, then release with clk low
        rst_n = 1'b0;
        #SETTLE check("reset held again, clk high", 1'b1);
        clk = 1'b0;
        #SETTLE check("reset held again, clk low", 1'b1);
        rst_n = 1'b1;
        #SETTLE check("released with clk low, no clock edge", 1'b0);

        // Idle commands with clock and strobes
        {cs, we, din, addr} = '0;
        {wl_in, sae_in} = '0;
        idle_cycles(3);

        $display("checks = %0d", checks);
        $display("reset_failures = %0d", reset_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
