// Ramp test of quesar_ctrl against an ideal DAC and comparator, compensation off and on.
`timescale 1ps/1ps

module ramp_tb;
  localparam int  PERIOD     = 31250;
  localparam int  PER_LSB    = 16;       // ramp points per LSB
  localparam real FIRST      = -514.0 + 0.5 / PER_LSB;
  localparam int  POINTS     = 1028 * PER_LSB;
  localparam int  COMPARATOR = 2000;     // evaluation delay after clkc rises
  localparam int  FRACTION   = 32;       // case table in 1/32 LSB

  logic clk = 1'b0, rst_n = 1'b0, comp_off = 1'b1, outp = 1'b0, outn = 1'b0, pcd = 1'b0;
  logic trk, trkb, arm, deten, shr, clkc, dis, drdy;
  logic [7:0] dx, dy;
  logic [1:0] mx, my;
  logic [5:0] ax, ay;
  logic [9:0] dout;

  quesar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CASE TABLE
  // Read from the file that logic/run_tb.py writes from the RTL: per b1 b2 b3 case a base and the
  // weights of b4..b10, in 1/32 LSB, without the RTL's lift.
  int case_base[8];
  int case_weight[8][7];
  int table_errors = 0;

  task automatic read_table();
    string path, line;
    int file, count, index = 0;
    int base;
    int w[7];

    if (!$value$plusargs("case_table=%s", path)) begin
      $display("no case table given (+case_table=FILE)");
      table_errors++;
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("case table: cannot open %s", path);
      table_errors++;
      return;
    end
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%d %d %d %d %d %d %d %d", base, w[0], w[1], w[2], w[3], w[4], w[5], w[6]);
      if (count != 8 || index == 8) begin
        $display("case table: unparsed line %s", line);
        table_errors++;
        continue;
      end
      case_base[index] = base;
      for (int k = 0; k < 7; k++) case_weight[index][k] = w[k];
      index++;
    end
    $fclose(file);
    if (index != 8) begin
      $display("case table: %0d cases read, not 8", index);
      table_errors++;
    end
  endtask

  // IDEAL DAC AND COMPARATOR
  // Compensation off: binary steps. On: the drooping DAC that the case table describes. Its level
  // after b3 is the middle of its case's range, and steps 4 to 10 are half their case's weights;
  // the levels after b1 and b2 are the middles of the cases below them, so steps 1 to 3 may differ
  // up and down as the droop makes them. Every frame's code is then its level rounded.
  real vin = 0.0;
  bit  corrected = 1'b0;
  real middle[4][8];         // level after decision k, by the prefix b1..bk

  task automatic build_dac();
    for (int index = 0; index < 8; index++) begin
      real sum = 0.0;
      for (int k = 0; k < 7; k++) sum += case_weight[index][k];
      middle[3][index] = real'(case_base[index]) / FRACTION - 511.5 + sum / (2 * FRACTION);
    end
    for (int k = 2; k >= 0; k--)
      for (int prefix = 0; prefix < (1 << k); prefix++)
        middle[k][prefix] = (middle[k + 1][2 * prefix] + middle[k + 1][2 * prefix + 1]) / 2;
  endtask

  function automatic real level();
    real binary[10] = '{256.0, 128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 4.0, 2.0, 1.0};
    logic [9:0] x = {dx, mx};
    logic [9:0] y = {dy, my};
    real l = 0.0;
    int prefix = 0, decided = 0;

    if (!corrected) begin
      for (int k = 0; k < 10; k++)
        l += binary[k] * (real'(x[9 - k]) - real'(y[9 - k]));
      return l;
    end

    for (int k = 0; k < 3; k++)
      if (x[9 - k] != y[9 - k]) begin
        prefix = 2 * prefix + x[9 - k];
        decided++;
      end
    l = middle[decided][prefix];
    if (decided < 3) return l;
    for (int k = 3; k < 10; k++)
      l += real'(case_weight[prefix][k - 3]) / (2 * FRACTION) * (real'(x[9 - k]) - real'(y[9 - k]));
    return l;
  endfunction

  always @(posedge clkc) begin
    #(COMPARATOR);
    outp = vin - level() > 0.0;
    outn = !outp;
  end

  always @(negedge clkc) begin
    #100;
    outp = 1'b0;
    outn = 1'b0;
  end

  // the level after step 10 and the last decision, read at the edge that loads dout, before the
  // controls return to rest
  real last_level;
  bit  last_decision;

  always @(posedge dut.dout_clk) begin
    last_level = level();
    last_decision = dut.bit11;
  end

  // SWEEPS
  int  codes[POINTS];
  real levels[POINTS];
  bit  lasts[POINTS];
  int  failures = 0;

  function automatic int ideal_code(real v);
    real c = $floor(v + 512.0);
    return (c < 0.0) ? 0 : (c > 1023.0) ? 1023 : int'(c);
  endfunction

  // the code of the DAC's level and the last decision, rounded as the case table rounds it
  function automatic int level_code(real l, bit last);
    real c = $floor(l + 511.5 + (last ? 1.0 : 0.0) + 1.0e-9);
    return (c < 0.0) ? 0 : (c > 1023.0) ? 1023 : int'(c);
  endfunction

  task automatic sweep();
    // one frame ahead: the code of point i is read at the start of frame i + 1
    for (int i = 0; i <= POINTS; i++) begin
      @(posedge trk);
      #1000;
      if (i > 0) codes[i - 1] = dout;
      if (i < POINTS) vin = FIRST + real'(i) / PER_LSB;
      if (i > 0) begin
        levels[i - 1] = last_level;
        lasts[i - 1] = last_decision;
      end
    end
  endtask

  initial begin
    read_table();
    build_dac();
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // comp_off is taken at cycle 0 through two flops: set it a frame ahead and skip two frames
    corrected = 1'b0;
    repeat (2) @(posedge trk);
    sweep();
    check("compensation off", 1'b0);

    comp_off = 1'b0;
    repeat (2) @(posedge trk);
    corrected = 1'b1;
    sweep();
    check("compensation on", 1'b1);

    failures += table_errors;
    $display("failures = %0d", failures);
    $finish(0);
  end

  // CHECKS
  // With compensation off every code must be the ideal one, none missing, and every DNL within 0.5
  // LSB. With it on every code must be the DAC's level rounded as the table rounds it, within one
  // LSB of the input and in order. Missing codes and DNL are printed but not counted as failures
  // there: in cases 000 and 111 this DAC's steps 4 to 10 are 1.2 to 1.5 % longer than an LSB of the
  // output, so its levels outrun the codes and rounding must skip one now and then.
  task automatic check(string label, bit on);
    int   hits[1024];
    int   wrong = 0, far = 0, backward = 0, missing = 0, wide = 0;
    real  worst_dnl = 0.0;

    foreach (hits[c]) hits[c] = 0;
    for (int i = 0; i < POINTS; i++) begin
      real v = FIRST + real'(i) / PER_LSB;
      int  expected;
      hits[codes[i]]++;
      expected = on ? level_code(levels[i], lasts[i]) : ideal_code(v);
      if (codes[i] != expected) begin
        if (wrong < 10) $display("%s: input %0.4f LSB reads %0d, expected %0d", label, v, codes[i], expected);
        wrong++;
      end
      if (on && ideal_code(v) > 0 && ideal_code(v) < 1023
          && (real'(codes[i]) + 0.5 - (v + 512.0) > 1.0 || real'(codes[i]) + 0.5 - (v + 512.0) < -1.0)) begin
        if (far < 10) $display("%s: input %0.4f LSB reads %0d, more than an LSB away", label, v, codes[i]);
        far++;
      end
      if (i > 0 && codes[i] < codes[i - 1]) begin
        $display("%s: not monotonic, input %0.4f LSB reads %0d after %0d", label, v, codes[i], codes[i - 1]);
        backward++;
      end
    end

    for (int c = 0; c < 1024; c++)
      if (hits[c] == 0) begin
        $display("%s: missing code %0d", label, c);
        missing++;
      end

    // end codes are open intervals, so DNL is taken over 1 to 1022
    for (int c = 1; c < 1023; c++) begin
      real dnl = real'(hits[c]) / PER_LSB - 1.0;
      if (!on && (dnl > 0.5 || dnl < -0.5)) begin
        $display("%s: DNL of code %0d is %0.3f LSB", label, c, dnl);
        wide++;
      end
      if ((dnl < 0 ? -dnl : dnl) > (worst_dnl < 0 ? -worst_dnl : worst_dnl)) worst_dnl = dnl;
    end

    failures += wrong + far + backward + (on ? 0 : missing + wide);
    $display("%s: ramp_points = %0d", label, POINTS);
    $display("%s: wrong_codes = %0d", label, wrong);
    $display("%s: codes_beyond_one_lsb = %0d", label, far);
    $display("%s: nonmonotonic_steps = %0d", label, backward);
    $display("%s: missing_codes = %0d", label, missing);
    $display("%s: max_abs_dnl_lsb = %0.4f", label, worst_dnl < 0 ? -worst_dnl : worst_dnl);
  endtask
endmodule
