`timescale 1ns/1ps
// Checkerboard cosimulation top

module checkerboard_cosim (
  input  logic [2:0]  levels,
  output logic [25:0] drive
);

  // Times in ns, the same as the cosimulation timing of the column bench stimulus
  localparam real PERIOD = 10.0;
  localparam real RESET_RELEASE = 2.0;
  localparam real COMMAND_SETUP = 2.5;
  localparam real WL_GAP = 2.7;
  localparam real T_WS = 0.2;
  localparam real SAE_LEAD = 0.016;
  localparam real SAE_WIDTH = 1.5;
  localparam real WL_AFTER_SAE = 0.2;
  localparam real WRITE_WL_HOLD = 0.5;

  localparam real SAE_RISE = WL_GAP + T_WS - SAE_LEAD;
  localparam real READ_WL_WIDTH = T_WS + WL_AFTER_SAE;

  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        cs = 1'b0;
  logic        we = 1'b0;
  logic [4:0]  addr = 5'd0;
  logic        din = 1'b0;
  logic        wl_in = 1'b0;
  logic        sae_in = 1'b0;
  logic        writing = 1'b0;

  logic        dout, supply_above_1v7, supply_above_1v9;
  logic        pre, we_b, din_b, sae_b, q;
  logic [15:0] wl_b;
  logic [1:0]  rsel, wsel_b;

  // Take DOUT and the supply's range from the deck's bridges
  assign {dout, supply_above_1v7, supply_above_1v9} = levels;

  column_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .addr(addr), .din(din),
    .wl_in(wl_in), .sae_in(sae_in), .dout(dout),
    .pre(pre), .wl_b(wl_b), .rsel(rsel), .we_b(we_b), .wsel_b(wsel_b),
    .din_b(din_b), .sae_b(sae_b), .q(q)
  );

  // Pack the controls at their column pins' levels, then q, then a flag
  // raised while any output is unknown. d_cosim holds every bit at 0 through
  // the operating point, before Icarus runs, and all pins low is an idle
  // column that precharges. The deck's bridges give each control's
  // complement into its inverter.
  logic [25:0] outputs;
  assign outputs = {~{pre, wl_b, rsel, we_b, wsel_b, din_b, sae_b}, q,
                    $isunknown({pre, wl_b, rsel, we_b, wsel_b, din_b, sae_b, q})};

  // Hand every output over as it changes, with no filter, so that each edge
  // and glitch of the logic reaches the column. d_cosim adds the same delay
  // to every bit.
  assign drive = outputs;

`ifdef SDF_TT
  // Annotate the delays of the kit's Liberty corner nearest the supply, once
  // the bridges' levels have arrived at time zero. The post checks the line
  // printed here against the run's supply.
  initial begin
    #0;
    if (!supply_above_1v7) begin
      $sdf_annotate(`SDF_SS, dut);
      $display("checkerboard_cosim: column_ctrl annotated with %s", `SDF_SS);
    end else if (supply_above_1v9) begin
      $sdf_annotate(`SDF_FF, dut);
      $display("checkerboard_cosim: column_ctrl annotated with %s", `SDF_FF);
    end else begin
      $sdf_annotate(`SDF_TT, dut);
      $display("checkerboard_cosim: column_ctrl annotated with %s", `SDF_TT);
    end
  end
`endif

  // Run the clock, high for the precharge half
  always begin
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
  end

  // Pulse the word line and sense strobes in every cycle
  always @(negedge clk) #(WL_GAP) wl_in = 1'b1;
  always @(negedge clk) #(WL_GAP + READ_WL_WIDTH) if (!writing) wl_in = 1'b0;
  always @(posedge clk) #(WRITE_WL_HOLD) wl_in = 1'b0;
  always @(negedge clk) #(SAE_RISE) sae_in = 1'b1;
  always @(negedge clk) #(SAE_RISE + SAE_WIDTH) sae_in = 1'b0;

  // Set up one command before the rising clock that registers it
  task automatic command(input logic select, write, input logic [4:0] address, input logic data);
    @(negedge clk);
    #(PERIOD / 2 - COMMAND_SETUP);
    cs = select;
    we = write;
    addr = address;
    din = data;
    @(posedge clk);
    writing = select & write;
  endtask

  // Write and read the checkerboard, then its inverse, and end with an idle
  // cycle that registers the last read into q
  initial begin
    logic [4:0] address;
    logic inverse;

    // Assert reset after time zero's start, so that flops waiting on its
    // falling edge see one
    #0 rst_n = 1'b0;
    #(RESET_RELEASE) rst_n = 1'b1;
    for (int pass = 0; pass < 2; pass++) begin
      inverse = pass & 1;
      for (int index = 0; index < 32; index++) begin
        address = index;
        command(1'b1, 1'b1, address, address[1] ^ address[0] ^ inverse);
      end
      for (int index = 0; index < 32; index++) begin
        address = index;
        command(1'b1, 1'b0, address, 1'b0);
      end
    end
    command(1'b0, 1'b0, 5'd0, 1'b0);
  end

endmodule
