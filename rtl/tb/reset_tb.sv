// Reset test of quesar_ctrl: no output may be unknown once reset has been asserted.
`timescale 1ps/1ps

module reset_tb;
  localparam int PERIOD  = 31250;
  localparam int OUTPUTS = 64;

  // rst_n starts high so that every flop powers up unknown and the assertion is a real edge
  logic clk = 1'b0, rst_n = 1'b1, comp_off = 1'b0, outp = 1'b0, outn = 1'b0, pcd = 1'b0;
  logic trk, trkb, arm, deten, shr, clkc, dis, drdy;
  logic [7:0] dx, dy;
  logic [1:0] mx, my;
  logic [12:0] ax, ay;
  logic [9:0] dout;

  quesar_ctrl dut (.*);

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {trk, trkb, arm, deten, shr, clkc, dis, dx, dy, mx, my, ax, ay, dout, drdy};

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS
  int seed = 7;

  always @(negedge clk) begin
    #3000;
    {outp, outn} = 2'($random(seed));
  end

  always @(posedge clk) begin
    #1000;
    {outp, outn} = 2'b00;
  end

  always @(posedge arm) begin
    #(5 * PERIOD);
    pcd = 1'b1;
  end

  always @(negedge arm) begin
    #2000;
    pcd = 1'b0;
  end

  // CHECK EVERY QUARTER CYCLE FROM THE ASSERTION ON
  logic [OUTPUTS-1:0] unknown = '0;
  bit checking = 1'b0;

  always begin
    #(PERIOD / 4);
    if (checking)
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  end

  initial begin
    #5000;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    #(6 * PERIOD);
    rst_n = 1'b1;
    #(3 * 32 * PERIOD + 24 * PERIOD);

    // a second reset in the middle of a conversion
    rst_n = 1'b0;
    #(2 * PERIOD + 9000);
    rst_n = 1'b1;
    comp_off = 1'b1;
    #(3 * 32 * PERIOD);

    if (unknown != '0) $display("unknown outputs: %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end
endmodule
