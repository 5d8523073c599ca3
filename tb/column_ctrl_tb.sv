`timescale 1ns/1ps

// column_ctrl bench around the column model

module column_ctrl_tb;

    localparam int CELLS = 32;
    localparam real PERIOD = 10.0;

    // Strobes from outside, as in the flow's constraints. The word-line strobe
    // rises after the access phase opens at the slow corner, SAE t_WS after
    // it, and the word line ends 0.2 ns after SAE.
    localparam real WL_GAP = 2.7;
    localparam real WL_WIDTH = 0.4;
    localparam real T_WS = 0.2;
    localparam real SAE_WIDTH = 1.5;

    // Commands change this long after clk rises, inside the constraints' window
    localparam real COMMAND_DELAY = 1.0;

    // q is judged this long after clk rises, before clk falls
    localparam real Q_DELAY = 4.0;

    // Least PRE_B rise to WL rise at the pins
    localparam real PRE_TO_WL = 0.1;

    logic       clk = 1'b0, rst_n = 1'b0, cs = 1'b0, we = 1'b0, din = 1'b0;
    logic       wl_in = 1'b0, sae_in = 1'b0;
    logic [4:0] addr = '0;
    wire        dout;
    wire        pre, we_b, din_b, sae_b, q;
    wire [15:0] wl_b;
    wire [1:0]  rsel, wsel_b;

    column_ctrl dut (.*);

    // The bench's pin inverters
    wire [15:0] WL = ~wl_b;
    wire        PRE_B = ~pre;
    wire [1:0]  RSEL_B = ~rsel;
    wire        WE = ~we_b;
    wire [1:0]  WSEL = ~wsel_b;
    wire        DIN = ~din_b;
    wire        SAE = ~sae_b;

    column_model column (
        .WL0(WL[0]), .WL1(WL[1]), .WL2(WL[2]), .WL3(WL[3]),
        .WL4(WL[4]), .WL5(WL[5]), .WL6(WL[6]), .WL7(WL[7]),
        .WL8(WL[8]), .WL9(WL[9]), .WL10(WL[10]), .WL11(WL[11]),
        .WL12(WL[12]), .WL13(WL[13]), .WL14(WL[14]), .WL15(WL[15]),
        .PRE_B(PRE_B), .RSEL_B0(RSEL_B[0]), .RSEL_B1(RSEL_B[1]),
        .WE(WE), .WSEL0(WSEL[0]), .WSEL1(WSEL[1]), .DIN(DIN), .SAE(SAE),
        .DOUT(dout), .VDD(1'b1), .VSS(1'b0)
    );

    typedef enum logic [1:0] {IDLE, WRITE, READ} kind_t;

    // A command, with the bit it writes or the bit a read must return
    typedef struct packed {
        kind_t      kind;
        logic [4:0] address;
        logic       data;
    } command_t;

    // Commands in flight: issued in one cycle, running in the next, ended
    // at the rising clk after that
    command_t issued = '{IDLE, 5'd0, 1'b0};
    command_t running = '{IDLE, 5'd0, 1'b0};
    command_t ended = '{IDLE, 5'd0, 1'b0};

    logic   shadow [0:CELLS-1];
    integer failures = 0;
    integer reads = 0, writes = 0, idles = 0, checks = 0;
    integer seed = 20261;
    real    pre_rose_at = -1.0e9;
    real    least_pre_to_wl = 1.0e9;
    logic   q_before;
    logic [15:0] wl_before = '0;
    string  sdf;
    bit     check_order = 1'b1;

    function automatic string kind_name(input kind_t kind);
        case (kind)
            WRITE: return "write";
            READ: return "read";
            default: return "idle";
        endcase
    endfunction

    // Next number of the fixed-seed sequence, below a bound
    function automatic int draw(input int bound);
        return $unsigned($random(seed)) % bound;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("failure at %0.3f ns: %s", $realtime, what);
    endtask

    // Clock and strobes, every cycle. With +long_strobe the word-line strobe
    // ends after clk rises, so that the phase gates, not the strobe, shut WL.
    real wl_width = WL_WIDTH;

    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2) clk = !clk;
    end

    always @(negedge clk) begin
        #WL_GAP wl_in = 1'b1;
        #wl_width wl_in = 1'b0;
    end

    always @(negedge clk) begin
        #(WL_GAP + T_WS) sae_in = 1'b1;
        #SAE_WIDTH sae_in = 1'b0;
    end

    // Move the pipeline, then judge q once it has settled
    always @(posedge clk) begin
        ended = running;
        running = issued;
        q_before = q;
        #Q_DELAY;
        if (rst_n) begin
            checks++;
            if ((^{pre, wl_b, rsel, we_b, wsel_b, din_b, sae_b, q}) === 1'bx)
                fail($sformatf("outputs unknown: pre %b wl_b %b rsel %b we_b %b wsel_b %b din_b %b sae_b %b q %b",
                               pre, wl_b, rsel, we_b, wsel_b, din_b, sae_b, q));
            if (ended.kind == READ && q !== ended.data)
                fail($sformatf("read of cell %0d gave q = %b, not %b", ended.address, q,
                               ended.data));
            if (ended.kind != READ && q !== q_before)
                fail($sformatf("q moved from %b to %b after a %s cycle", q_before, q,
                               kind_name(ended.kind)));
        end
    end

    // DOUT and q hold through write and idle cycles
    always @(dout)
        if (rst_n && running.kind != READ)
            fail($sformatf("DOUT moved to %b in a %s cycle", dout, kind_name(running.kind)));

    always @(q)
        if (rst_n && ended.kind != READ)
            fail($sformatf("q moved to %b after a %s cycle", q, kind_name(ended.kind)));

    // SAE only in a read, with its word line open after the precharge
    always @(posedge SAE)
        if (rst_n) begin
            if (running.kind != READ)
                fail($sformatf("SAE rose in a %s cycle", kind_name(running.kind)));
            if (PRE_B !== 1'b1 || $countones(WL) != 1)
                fail("SAE rose without one open word line after the precharge");
        end

    // Order at the column's pins
    always @(posedge PRE_B)
        pre_rose_at = $realtime;

    always @(WL) begin
        if (check_order && rst_n) begin
            if ((^WL) === 1'bx || $countones(WL) > 1)
                fail($sformatf("word lines %b", WL));
            if ((WL & ~wl_before) != 0) begin
                if ($realtime - pre_rose_at < least_pre_to_wl)
                    least_pre_to_wl = $realtime - pre_rose_at;
                if (PRE_B !== 1'b1)
                    fail("a word line rose during the precharge");
                else if ($realtime - pre_rose_at < PRE_TO_WL - 1.0e-6)
                    fail($sformatf("a word line rose %0.3f ns after PRE_B",
                                   $realtime - pre_rose_at));
            end
        end
        wl_before = WL;
    end

    always @(WE)
        if (check_order && rst_n && WL != 0)
            fail("WE changed while a word line was open");

    always @(WSEL)
        if (check_order && rst_n && WL != 0)
            fail("WSEL changed while a word line was open");

    always @(DIN)
        if (check_order && rst_n) begin
            if (WL != 0)
                fail("DIN changed while a word line was open");
            if (WE === 1'b1)
                fail("DIN changed while WE was on");
        end

    always @(negedge PRE_B)
        if (check_order && rst_n) begin
            if (WL != 0)
                fail("the precharge started while a word line was open");
            if (WE !== 1'b0 || WSEL != 0)
                fail("the precharge started while the write driver was on");
        end

    // Issue one command, changing the inputs after clk rises
    task automatic issue(input kind_t kind, input int address, input logic data);
        @(posedge clk);
        #COMMAND_DELAY;
        case (kind)
            WRITE: begin
                shadow[address] = data;
                writes++;
            end
            READ: begin
                data = shadow[address];
                reads++;
            end
            default: idles++;
        endcase
        issued = '{kind, address[4:0], data};
        cs = kind != IDLE;
        we = kind == WRITE;
        addr = address[4:0];
        din = kind == WRITE ? data : 1'b0;
    endtask

    // Cell address: row in addr[4:1], column in addr[0]
    function automatic logic checker_bit(input int address, input logic inverse);
        return logic'((address / 2 + address % 2) % 2) ^ inverse;
    endfunction

    // Write a pattern on all cells, then read them all, with idle cycles and
    // a rewrite of the same bit among the reads so that q and DOUT must hold
    task automatic pattern(input logic inverse);
        for (int address = 0; address < CELLS; address++) begin
            issue(WRITE, address, checker_bit(address, inverse));
            if (address % 8 == 7)
                issue(IDLE, 0, 1'b0);
        end
        for (int address = 0; address < CELLS; address++) begin
            issue(READ, address, 1'b0);
            if (address % 4 == 3) begin
                issue(WRITE, address, shadow[address]);
                issue(IDLE, 0, 1'b0);
            end
        end
    endtask

    // Random data on all cells, read back in a random order, then random commands
    task automatic random_data();
        int order [CELLS];
        int other, swap;
        for (int address = 0; address < CELLS; address++) begin
            issue(WRITE, address, logic'(draw(2)));
            order[address] = address;
        end
        for (int index = CELLS - 1; index > 0; index--) begin
            other = draw(index + 1);
            swap = order[index];
            order[index] = order[other];
            order[other] = swap;
        end
        for (int index = 0; index < CELLS; index++)
            issue(READ, order[index], 1'b0);
        for (int index = 0; index < 96; index++) begin
            int address = draw(CELLS);
            case (draw(4))
                0: issue(WRITE, address, logic'(draw(2)));
                1: issue(IDLE, 0, 1'b0);
                default: issue(READ, address, 1'b0);
            endcase
        end
    endtask

    // Write a cell and read it in the next cycle, flipping it each time
    task automatic write_then_read();
        for (int address = 0; address < CELLS; address += 5) begin
            issue(WRITE, address, !shadow[address]);
            issue(READ, address, 1'b0);
        end
    endtask

    initial begin
        if ($test$plusargs("function_only")) begin
            check_order = 1'b0;
            $display("bench: function only, the pin order is not judged");
        end
        if ($test$plusargs("long_strobe")) begin
            wl_width = PERIOD / 2 - WL_GAP + 0.5;
            $display("bench: word-line strobe ends 0.5 ns after clk rises");
        end
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("bench: annotating %s", sdf);
            $sdf_annotate(sdf, dut);
        end

        // Start each cell at the opposite of its first write, as the
        // transistor benches do with initial conditions, so that every
        // checkerboard write must flip its cell
        for (int address = 0; address < CELLS; address++) begin
            shadow[address] = !checker_bit(address, 1'b0);
            column.preset(address / 2, address % 2, shadow[address]);
        end

        // Reset, released after a rising clk
        repeat (2) @(posedge clk);
        #COMMAND_DELAY rst_n = 1'b1;

        $display("bench: checkerboard");
        pattern(1'b0);
        $display("bench: inverse checkerboard");
        pattern(1'b1);
        $display("bench: random data, seed %0d", seed);
        random_data();
        $display("bench: write then read");
        write_then_read();

        // Let the last commands end
        repeat (3) issue(IDLE, 0, 1'b0);
        repeat (2) @(posedge clk);
        #(Q_DELAY + 0.5);

        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("idle_cycles = %0d", idles);
        $display("checks = %0d", checks);
        if (check_order)
            $display("least_pre_to_wl_ns = %0.4f", least_pre_to_wl);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
