`timescale 1ns/1ps

// Read column control

module column_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic        din,
    input  logic        wl_in,
    input  logic        sae_in,
    input  logic        dout,
    output logic        pre,
    output logic [15:0] wl_b,
    output logic [1:0]  rsel,
    output logic        we_b,
    output logic [1:0]  wsel_b,
    output logic        din_b,
    output logic        sae_b,
    output logic        q
);

    logic        cs_q, we_q, din_q;
    logic [4:0]  addr_q;
    logic [15:0] row_hold;
    logic [1:0]  column_hold;
    logic        write_hold, read_hold, din_hold;
    logic        clk_delay1, clk_delay2;
    logic        precharge_n, access, window;

    // Register the command
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cs_q   <= 1'b0;
            we_q   <= 1'b0;
            din_q  <= 1'b0;
            addr_q <= '0;
        end else begin
            cs_q   <= cs;
            we_q   <= we;
            din_q  <= din;
            addr_q <= addr;
        end

    // Hold the decoded command through the access phase. It loads on the
    // falling clock, while every word line, write enable and SAE is shut.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            row_hold    <= '0;
            column_hold <= '0;
            write_hold  <= 1'b0;
            read_hold   <= 1'b0;
            din_hold    <= 1'b0;
        end else begin
            row_hold    <= cs_q ? 16'b1 << addr_q[4:1] : '0;
            column_hold <= cs_q && we_q ? (addr_q[0] ? 2'b10 : 2'b01) : 2'b00;
            write_hold  <= cs_q & we_q;
            read_hold   <= cs_q & ~we_q;
            din_hold    <= din_q;
        end

    // Capture DOUT on the clock edge that ends a read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else if (read_hold)
            q <= dout;

    // Select the column to read for the whole cycle, precharge included
    assign rsel  = cs_q && !we_q ? (addr_q[0] ? 2'b10 : 2'b01) : 2'b00;
    assign din_b = ~din_hold;

    // Delay the clock. The two taps set every output-to-output order, so the
    // flow keeps these instances untouched.
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay1 (.A(clk),      .X(clk_delay1));
    sky130_fd_sc_hd__dlygate4sd1_1   u_delay2 (.A(clk_delay1), .X(clk_delay2));

    // Phase clocks
    // The access phase opens one tap after clk falls, once the held command
    // has settled, and shuts as clk rises. The write window opens with it, so
    // that WE and WSEL lead the word-line strobe, and shuts one tap after clk
    // rises, after WL. Precharge starts two taps after clk rises and stops as
    // clk falls, and reset holds it on.
    sky130_fd_sc_hd__nor2_8  u_access    (.A(clk),         .B(clk_delay1), .Y(access));
    sky130_fd_sc_hd__inv_2   u_window    (.A(clk_delay1),  .Y(window));
    sky130_fd_sc_hd__nand2_1 u_precharge (.A(clk),         .B(clk_delay2), .Y(precharge_n));
    sky130_fd_sc_hd__nand2_2 u_pre       (.A(precharge_n), .B(rst_n),      .Y(pre));

    // Gate each ordered output by one cell from its phase clock. The word-line
    // and sense strobes from outside pass only in the access phase, each
    // through one nand3, so that they reach the pins with matched delays.
    for (genvar row = 0; row < 16; row++) begin : g_wl
        sky130_fd_sc_hd__nand3_1 u_wl (.A(access), .B(wl_in), .C(row_hold[row]), .Y(wl_b[row]));
    end

    for (genvar column = 0; column < 2; column++) begin : g_wsel
        sky130_fd_sc_hd__nand2_1 u_wsel (.A(window), .B(column_hold[column]), .Y(wsel_b[column]));
    end

    sky130_fd_sc_hd__nand2_1 u_we  (.A(window),     .B(write_hold), .Y(we_b));
    sky130_fd_sc_hd__nand3_2 u_sae (.A(access), .B(sae_in), .C(read_hold), .Y(sae_b));

endmodule
