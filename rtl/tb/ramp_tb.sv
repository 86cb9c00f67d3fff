// Ramp test of quesar_ctrl against an ideal DAC and comparator.
`timescale 1ps/1ps

module ramp_tb;
  localparam int  PERIOD     = 31250;
  localparam int  PER_LSB    = 16;       // ramp points per LSB
  localparam real FIRST      = -514.0 + 0.5 / PER_LSB;
  localparam int  POINTS     = 1028 * PER_LSB;
  localparam int  COMPARATOR = 2000;     // evaluation delay after clkc rises

  logic clk = 1'b0, rst_n = 1'b0, comp_off = 1'b0, outp = 1'b0, outn = 1'b0, pcd = 1'b0;
  logic trk, trkb, arm, deten, shr, clkc, dis, drdy;
  logic [7:0] dx, dy;
  logic [1:0] mx, my;
  logic [12:0] ax, ay;
  logic [9:0] dout;

  quesar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // IDEAL DAC AND COMPARATOR
  // The residue is the held input less the steps that the controls have switched.
  real vin = 0.0;

  function automatic real residue();
    real steps[10] = '{256.0, 128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 4.0, 2.0, 1.0};
    logic [9:0] x = {dx, mx};
    logic [9:0] y = {dy, my};
    real r = vin;
    for (int k = 0; k < 10; k++)
      r -= steps[k] * (real'(x[9 - k]) - real'(y[9 - k]));
    return r;
  endfunction

  always @(posedge clkc) begin
    #(COMPARATOR);
    outp = residue() > 0.0;
    outn = !outp;
  end

  always @(negedge clkc) begin
    #100;
    outp = 1'b0;
    outn = 1'b0;
  end

  // SWEEP
  int codes[POINTS];
  int failures = 0;

  function automatic int ideal_code(real v);
    real c = $floor(v + 512.0);
    return (c < 0.0) ? 0 : (c > 1023.0) ? 1023 : int'(c);
  endfunction

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // one frame ahead: the code of point i is read at the start of frame i + 1
    for (int i = 0; i <= POINTS; i++) begin
      @(posedge trk);
      #1000;
      if (i > 0) codes[i - 1] = dout;
      if (i < POINTS) vin = FIRST + real'(i) / PER_LSB;
    end

    check();
    $finish(0);
  end

  // CHECKS
  task automatic check();
    int   hits[1024];
    int   wrong = 0, backward = 0, missing = 0;
    real  worst_dnl = 0.0;

    foreach (hits[c]) hits[c] = 0;
    for (int i = 0; i < POINTS; i++) begin
      real v = FIRST + real'(i) / PER_LSB;
      hits[codes[i]]++;
      if (codes[i] != ideal_code(v)) begin
        if (wrong < 10) $display("wrong code: input %0.4f LSB reads %0d, ideal %0d", v, codes[i], ideal_code(v));
        wrong++;
      end
      if (i > 0 && codes[i] < codes[i - 1]) begin
        $display("not monotonic: input %0.4f LSB reads %0d after %0d", v, codes[i], codes[i - 1]);
        backward++;
      end
    end

    for (int c = 0; c < 1024; c++)
      if (hits[c] == 0) begin
        $display("missing code %0d", c);
        missing++;
      end

    // end codes are open intervals, so DNL is taken over 1 to 1022
    for (int c = 1; c < 1023; c++) begin
      real dnl = real'(hits[c]) / PER_LSB - 1.0;
      if (dnl > 0.5 || dnl < -0.5) begin
        $display("DNL of code %0d is %0.3f LSB", c, dnl);
        failures++;
      end
      if ((dnl < 0 ? -dnl : dnl) > (worst_dnl < 0 ? -worst_dnl : worst_dnl)) worst_dnl = dnl;
    end

    failures += wrong + backward + missing;
    $display("ramp_points = %0d", POINTS);
    $display("wrong_codes = %0d", wrong);
    $display("nonmonotonic_steps = %0d", backward);
    $display("missing_codes = %0d", missing);
    $display("max_abs_dnl_lsb = %0.4f", worst_dnl < 0 ? -worst_dnl : worst_dnl);
    $display("failures = %0d", failures);
  endtask
endmodule
