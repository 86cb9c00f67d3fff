// Self-checking testbench of quesar_ctrl around a reference model of the frame.
`timescale 1ps/1ps

module logic_tb;
  localparam int PERIOD  = 31250;
  localparam int HALF    = PERIOD / 2;
  localparam int FRAMES  = 2000;
  localparam int SHOWN   = 20;           // mismatches printed in full
  localparam int OUTPUTS = 64;
  localparam int AUX     = 13;           // aux values

  // bit of each output in the outputs vector
  localparam int DOUT = 1, AY = 11, AX = 24, MY = 37, MX = 39, DY = 41, DX = 49;
  localparam int DIS = 57, CLKC = 58, SHR = 59, DETEN = 60, ARM = 61, TRKB = 62, TRK = 63;

  logic clk = 1'b0, rst_n = 1'b0, comp_off = 1'b0, outp = 1'b0, outn = 1'b0, pcd = 1'b0;
  logic trk, trkb, arm, deten, shr, clkc, dis, drdy;
  logic [7:0] dx, dy;
  logic [1:0] mx, my;
  logic [AUX-1:0] ax, ay;
  logic [9:0] dout;

  // DESIGN UNDER TEST
`ifdef GATE_LEVEL
  localparam logic [AUX-1:0] AGAINST = `AUX_AGAINST_VALUE;
  quesar_ctrl dut (.*);
`else
  localparam logic [AUX-1:0] AGAINST_ALT = 13'b1111001110101;
  logic [AUX-1:0] AGAINST;
  logic [AUX-1:0] ax_alt, ay_alt;
  logic [OUTPUTS-1:0] outputs_alt;

  quesar_ctrl dut (.*);

  // A second instance with other aux directions, checked on ax and ay and against the first elsewhere
  quesar_ctrl #(.AUX_AGAINST(AGAINST_ALT)) dut_alt (
    .clk, .rst_n, .comp_off, .outp, .outn, .pcd,
    .trk(outputs_alt[TRK]), .trkb(outputs_alt[TRKB]), .arm(outputs_alt[ARM]), .deten(outputs_alt[DETEN]),
    .shr(outputs_alt[SHR]), .clkc(outputs_alt[CLKC]), .dis(outputs_alt[DIS]),
    .dx(outputs_alt[DX+7:DX]), .dy(outputs_alt[DY+7:DY]), .mx(outputs_alt[MX+1:MX]), .my(outputs_alt[MY+1:MY]),
    .ax(ax_alt), .ay(ay_alt), .dout(outputs_alt[DOUT+9:DOUT]), .drdy(outputs_alt[0]));

  assign outputs_alt[AX+AUX-1:AY] = {ax_alt, ay_alt};
  initial AGAINST = dut.AUX_AGAINST;
`endif

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {trk, trkb, arm, deten, shr, clkc, dis, dx, dy, mx, my, ax, ay, dout, drdy};

  function automatic string output_name(int i);
    if (i == TRK)   return "trk";
    if (i == TRKB)  return "trkb";
    if (i == ARM)   return "arm";
    if (i == DETEN) return "deten";
    if (i == SHR)   return "shr";
    if (i == CLKC)  return "clkc";
    if (i == DIS)   return "dis";
    if (i >= DX)    return $sformatf("dx[%0d]", i - DX);
    if (i >= DY)    return $sformatf("dy[%0d]", i - DY);
    if (i >= MX)    return $sformatf("mx[%0d]", i - MX);
    if (i >= MY)    return $sformatf("my[%0d]", i - MY);
    if (i >= AX)    return $sformatf("ax[%0d]", i - AX);
    if (i >= AY)    return $sformatf("ay[%0d]", i - AY);
    if (i >= DOUT)  return $sformatf("dout[%0d]", i - DOUT);
    return "drdy";
  endfunction

  always #(HALF) clk = ~clk;

  int failures = 0;
  int seed = 20240611;

  task automatic fail(string text);
    if (failures < SHOWN) $display("%0t ps: %s", $time, text);
    failures++;
  endtask

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // REFERENCE MODEL
  logic        m_sync0, m_sync1, m_comp1, m_comp2, m_frame_comp;
  logic        m_started, m_first, m_clean;
  int          m_cycle;
  logic        m_pcd1, m_pcd2;
  logic [11:1] m_x;
  logic [10:1] m_y;
  logic [AUX-1:0] m_ax, m_ay, m_ax_alt, m_ay_alt;
  logic [9:0]  m_dout;
  logic        m_drdy;

  // coverage
  int cover_aux[AUX][2];
  int cover_comp_off = 0, cover_drdy = 0, cover_no_drdy = 0, cover_unresolved = 0;
  int cover_first_drdy = 0, cover_first_no_drdy = 0, cover_clip_low = 0, cover_clip_high = 0;
  int cover_resets = 0, cover_no_value = 0;

  function automatic logic [9:0] reconstruct(logic [11:1] bits);
    int weights[11] = '{512, 256, 128, 64, 32, 16, 8, 8, 4, 2, 1};
    int sum = -4;
    for (int k = 1; k <= 11; k++) sum += weights[k - 1] * int'(bits[k]);
    return (sum < 0) ? 10'd0 : (sum > 1023) ? 10'd1023 : 10'(sum);
  endfunction

  task automatic model_reset();
    m_sync0 = 1'b0; m_sync1 = 1'b0;
    m_frame_comp = 1'b0;
    m_started = 1'b0; m_first = 1'b0; m_clean = 1'b0;
    m_cycle = 31;
    m_pcd1 = 1'b0; m_pcd2 = 1'b0;
    m_x = '0; m_y = '0;
    m_ax = '0; m_ay = '0; m_ax_alt = '0; m_ay_alt = '0;
    m_dout = '0; m_drdy = 1'b0;
  endtask

  task automatic set_aux(int j, logic p, logic n, logic [AUX-1:0] against, inout logic [AUX-1:0] x,
                        inout logic [AUX-1:0] y);
    if (p) begin if (against[j]) y[j] = 1'b1; else x[j] = 1'b1; end
    if (n) begin if (against[j]) x[j] = 1'b1; else y[j] = 1'b1; end
  endtask

  initial begin
    model_reset();
    foreach (cover_aux[j, d]) cover_aux[j][d] = 0;
  end

  always @(negedge rst_n) begin
    model_reset();
    cover_resets++;
  end

  // transition counts of the frame in progress
  int rises[OUTPUTS], falls[OUTPUTS];
  int control_edges = 0, dout_edges = 0, track_edges = 0;

  task automatic clear_counts();
    for (int i = 0; i < OUTPUTS; i++) begin rises[i] = 0; falls[i] = 0; end
    control_edges = 0;
    dout_edges = 0;
    track_edges = 0;
  endtask

  // deten rises twice in the first frame after reset: at its cycle 0 and again at cycle 31
  task automatic check_counts(bit first_frame);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (i == DETEN && first_frame) begin
        if (rises[i] != 2 || falls[i] != 1)
          fail($sformatf("deten rose %0d and fell %0d times in the first frame", rises[i], falls[i]));
      end else if (i == CLKC) begin
        if (rises[i] != 11 || falls[i] != 11)
          fail($sformatf("clkc pulsed %0d/%0d times in a frame, expected 11", rises[i], falls[i]));
      end else if (rises[i] > 1 || falls[i] > 1) begin
        fail($sformatf("%s rose %0d and fell %0d times in one frame", output_name(i), rises[i], falls[i]));
      end
    end
    if (rises[SHR] != 1) fail("shr did not pulse once in a frame");
`ifndef GATE_LEVEL
    if (control_edges != 12) fail($sformatf("control flops saw %0d clock edges in a frame, expected 12", control_edges));
    if (dout_edges != 1) fail($sformatf("dout saw %0d clock edges in a frame, expected 1", dout_edges));
    if (track_edges != 5) fail($sformatf("tracking flops saw %0d clock edges in a frame, expected 5", track_edges));
`endif
  endtask

  // comp_off is synchronised on falling edges
  always @(negedge clk) begin
    m_comp2 = m_comp1;
    m_comp1 = comp_off;
  end

  always @(posedge clk) begin
    logic run, comp_late, p, n;
    int   k, j;

    run = m_sync1;
    comp_late = m_comp2;

    if (rst_n) begin
      m_sync1 = m_sync0;
      m_sync0 = 1'b1;
      m_drdy = 1'b0;
      if (run) begin
        m_cycle = (m_cycle + 1) % 32;

        if (m_cycle == 0) begin
          if (m_clean) check_counts(m_first);
          clear_counts();
          if (m_started) begin
            if (m_pcd2) cover_drdy++; else cover_no_drdy++;
            if (m_first && m_pcd2) cover_first_drdy++;
            if (m_first && !m_pcd2) cover_first_no_drdy++;
          end
          m_first = !m_started;
          m_dout = reconstruct(m_x);
          if (m_started && m_x == '1) cover_clip_high++;
          if (m_started && m_x[9:1] == '0) cover_clip_low++;
          m_drdy = m_pcd2;
          m_frame_comp = comp_late;
          m_x = '0; m_y = '0;
          m_ax = '0; m_ay = '0; m_ax_alt = '0; m_ay_alt = '0;
          m_clean = 1'b1;
          m_started = 1'b1;
        end

        if (m_cycle == 20) m_pcd1 = pcd;
        if (m_cycle == 21) m_pcd2 = m_pcd1;

        if (m_cycle >= 21) begin
          k = m_cycle - 20;
          p = outp && !outn;
          n = outn && !outp;
          if (p == n) cover_unresolved++;
          m_x[k] = p;
          if (k <= 10) m_y[k] = n;
          if (k >= 2 && k <= 4) begin
            if (k == 2) j = int'(p != m_x[1]);
            else if (k == 3) j = 2 + 2 * int'(m_x[2] != m_x[1]) + int'(p != m_x[2]);
            else j = 6 + 4 * int'(m_x[2] != m_x[1]) + 2 * int'(m_x[3] != m_x[2]) + int'(p != m_x[3]);
            // step 4 has no value when every decision differs from the one before
            if (j == AUX) begin
              cover_no_value++;
            end else if (!m_frame_comp) begin
              set_aux(j, p, n, AGAINST, m_ax, m_ay);
`ifndef GATE_LEVEL
              set_aux(j, p, n, AGAINST_ALT, m_ax_alt, m_ay_alt);
`endif
              if (p) cover_aux[j][0]++;
              if (n) cover_aux[j][1]++;
            end else if (p || n) begin
              cover_comp_off++;
            end
          end
        end
      end
    end else begin
      model_reset();
    end
  end

  function automatic logic [OUTPUTS-1:0] expected(bit second_half, logic [AUX-1:0] x_aux, logic [AUX-1:0] y_aux);
    logic       tr, ar, de, sh, ck;
    logic [7:0] x_split, y_split;
    logic [1:0] x_mono, y_mono;
    int         c = m_cycle;

    if (!m_started)
      return {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, !m_sync1, 57'd0};
    tr = (c <= 19);
    ar = (c >= 1 && c <= 19);
    de = (c <= 19 || c == 31);
    sh = (c == 20 && !second_half);
    ck = (c >= 20 && c <= 30 && second_half);
    for (int k = 1; k <= 8; k++) begin
      x_split[8 - k] = m_x[k];
      y_split[8 - k] = m_y[k];
    end
    x_mono = {m_x[9], m_x[10]};
    y_mono = {m_y[9], m_y[10]};
    return {tr, !tr, ar, de, sh, ck, 1'b0, x_split, y_split, x_mono, y_mono, x_aux, y_aux, m_dout, m_drdy};
  endfunction

  // LEVEL CHECKS, ONE IN EACH HALF CYCLE
  task automatic compare(bit second_half);
    logic [OUTPUTS-1:0] want;

    want = expected(second_half, m_ax, m_ay);
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== want[i])
        fail($sformatf("%s is %b, expected %b (cycle %0d, %s half)", output_name(i), outputs[i], want[i],
                       m_cycle, second_half ? "second" : "first"));
`ifndef GATE_LEVEL
    for (int j = 0; j < AUX; j++) begin
      if (ax_alt[j] !== m_ax_alt[j]) fail($sformatf("ax[%0d] of the second instance is %b", j, ax_alt[j]));
      if (ay_alt[j] !== m_ay_alt[j]) fail($sformatf("ay[%0d] of the second instance is %b", j, ay_alt[j]));
    end
    for (int i = 0; i < OUTPUTS; i++)
      if ((i >= AX + AUX || i < AY) && outputs_alt[i] !== outputs[i])
        fail($sformatf("%s of the second instance differs", output_name(i)));
`endif
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4) compare(1'b0);
    #(HALF) compare(1'b1);
  end

  // EDGE CHECKS
  // Every output changes only at the clock edge that the table gives, or when reset is asserted.
  logic [OUTPUTS-1:0] previous_outputs = '0;
  time reset_time = 0;

  always @(negedge rst_n) reset_time = $time;

  always @(outputs) begin
    bit at_rise, at_fall, at_reset, ok;
    at_rise = ($time >= HALF) && (($time - HALF) % PERIOD == 0);
    at_fall = ($time > 0) && ($time % PERIOD == 0);
    at_reset = ($time == reset_time) || !rst_n;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== previous_outputs[i] && $time > 0) begin
        if (i == CLKC) ok = outputs[i] ? at_fall : (at_rise || at_reset);
        else if (i == SHR) ok = outputs[i] ? at_rise : (at_fall || at_reset);
        else ok = at_rise || at_reset;
        if (!ok) fail($sformatf("%s changed to %b between clock edges", output_name(i), outputs[i]));
        if (!at_reset) begin
          if (outputs[i] === 1'b1) rises[i]++;
          else falls[i]++;
        end
      end
    previous_outputs = outputs;
  end

`ifndef GATE_LEVEL
  // gated clocks, looked at once the model has taken the edge
  always @(posedge dut.control_clk) begin
    #1;
    if (m_started && rst_n) begin
      control_edges++;
      if (!(m_cycle == 0 || m_cycle >= 21)) fail($sformatf("control flops clocked at the start of cycle %0d", m_cycle));
    end
  end

  always @(posedge dut.track_clk) begin
    #1;
    if (m_started && rst_n) begin
      track_edges++;
      if (!(m_cycle == 0 || m_cycle == 1 || m_cycle == 20 || m_cycle == 21 || m_cycle == 31))
        fail($sformatf("tracking flops clocked at the start of cycle %0d", m_cycle));
    end
  end

  always @(posedge dut.dout_clk) begin
    #1;
    if (m_started && rst_n) begin
      dout_edges++;
      if (m_cycle != 0) fail($sformatf("dout clocked at the start of cycle %0d", m_cycle));
    end
  end
`endif

  // MODEL FRAMES
  // Conversions of the error-and-noise model, written by tools/model_cases.py. Each frame gets the
  // model's decisions and its compensation-off flag, which is set a frame ahead because the pin is
  // synchronised. ax and ay are compared in cycle 30 and DOUT once the next frame has started.
  localparam int CASES_MAX = 256;
  logic [10:0] case_bits[CASES_MAX];
  logic        case_off[CASES_MAX];
  logic [9:0]  case_code[CASES_MAX];
  logic [AUX-1:0] case_ax[CASES_MAX], case_ay[CASES_MAX];
  int          cases = 0, frame_index = -1, model_failures = 0;
  logic        replaying = 1'b0;

  task automatic read_cases();
    string path, line;
    int file, count, off, code;
    logic [10:0] bits;
    logic [AUX-1:0] x, y;

    if (!$value$plusargs("model_frames=%s", path)) begin
      fail("no model frames given (+model_frames=FILE)");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail({"model frames: cannot open ", path});
      return;
    end
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%b %d %d %h %h", bits, off, code, x, y);
      if (count != 5 || off > 1 || code > 1023 || cases == CASES_MAX) begin
        fail({"model frames: unparsed line ", line});
        continue;
      end
      case_bits[cases] = bits;
      case_off[cases] = off[0];
      case_code[cases] = code[9:0];
      case_ax[cases] = x;
      case_ay[cases] = y;
      cases++;
    end
    $fclose(file);
    if (cases == 0) fail("model frames: none read");
  endtask

  task automatic model_fail(string text);
    model_failures++;
    fail($sformatf("model frame %0d: %s", frame_index, text));
  endtask

  always @(posedge trk) begin
    if (replaying) begin
      #(PERIOD / 4);
      if (frame_index >= 0 && dout !== case_code[frame_index])
        model_fail($sformatf("dout %0d, the model's code %0d", dout, case_code[frame_index]));
      frame_index++;
      if (frame_index + 1 < cases) comp_off = case_off[frame_index + 1];
    end
  end

  always @(negedge clk) begin
    if (replaying && frame_index >= 0 && frame_index < cases && m_cycle == 30 && rst_n) begin
      if (ax !== case_ax[frame_index] || ay !== case_ay[frame_index])
        model_fail($sformatf("ax %b ay %b, the model's %b %b", ax, ay, case_ax[frame_index], case_ay[frame_index]));
    end
  end

  // COMPARATOR
  // A decision is given every falling edge and cleared after the rising edge, decision cycle
  // or not, so decisions outside the conversion must be ignored.
  int pattern = 0;          // 0 random, 1 P always higher, 2 N always higher

  always @(posedge trk) begin
    int draw;
    draw = pick(0, 99);
    pattern = (draw < 6) ? 1 : (draw < 12) ? 2 : 0;
  end

  always @(negedge clk) begin
    int draw;
    #3000;
    draw = pick(0, 99);
    if (replaying && frame_index >= 0 && m_cycle >= 20 && m_cycle <= 30)
      {outp, outn} = case_bits[frame_index][30 - m_cycle] ? 2'b10 : 2'b01;
    else case (pattern)
      1: {outp, outn} = 2'b10;
      2: {outp, outn} = 2'b01;
      default: {outp, outn} = (draw < 45) ? 2'b10 : (draw < 90) ? 2'b01 : (draw < 95) ? 2'b11 : 2'b00;
    endcase
  end

  always @(posedge clk) begin
    #1000;
    {outp, outn} = 2'b00;
  end

  // PRE-CHARGE-DONE
  // Rises at some point of the tracking phase, or not at all, and falls after arm.
  always @(posedge arm) begin
    int draw;
    draw = pick(0, 99);
    if (draw < 60) begin
      #(pick(0, 17) * PERIOD + pick(2000, 29000));
      if (arm) pcd = 1'b1;
    end else if (draw < 75) begin
      // late crossing, in the last cycle before the sampling instant
      #(18 * PERIOD + pick(2000, 29000));
      if (arm) pcd = 1'b1;
    end
  end

  always @(negedge arm) begin
    #2000;
    pcd = 1'b0;
  end

  // COMPENSATION-OFF PIN
  always begin
    #(pick(1, 150) * PERIOD + pick(2000, 29000));
    if (!replaying) comp_off = ~comp_off;
  end

  // RESET SEQUENCE
  // The first frame must start at the third rising edge after rst_n rises.
  time release_time = 0, first_frame_time = 0;
  int  first_frames_seen = 0;

  function automatic time third_edge_after(time t);
    time first = HALF + ((t - HALF + PERIOD - 1) / PERIOD) * PERIOD;
    return first + 2 * PERIOD;
  endfunction

  always @(posedge trk) begin
    if (release_time != 0) begin
      first_frames_seen++;
      if ($time != third_edge_after(release_time))
        fail($sformatf("first frame after reset started at %0t ps, expected %0t ps",
                       $time, third_edge_after(release_time)));
      if (drdy !== 1'b0) fail("drdy in the first frame after reset");
      release_time = 0;
    end
  end

  int resets_made = 0;

  initial begin
    #(4 * PERIOD + 7000);
    rst_n = 1'b1;
    release_time = $time;

    for (int frames = 0; frames < FRAMES; ) begin
      int gap;
      gap = pick(25, 40);
      // reset somewhere in a conversion or a tracking phase, held for a few cycles
      #(gap * 32 * PERIOD + pick(0, 31) * PERIOD + pick(2000, 29000));
      frames += gap;
      rst_n = 1'b0;
      resets_made++;
      #(pick(1, 6) * PERIOD + pick(2000, 29000));
      rst_n = 1'b1;
      release_time = $time;
    end

    #(8 * 32 * PERIOD);
    read_cases();
    if (cases > 0) begin
      @(posedge trk);
      comp_off = case_off[0];
      replaying = 1'b1;
      wait (frame_index == cases);
      replaying = 1'b0;
    end
    summary();
    $finish(0);
  end

  task automatic summary();
    for (int j = 0; j < AUX; j++) begin
      if (cover_aux[j][0] == 0) fail($sformatf("coverage: aux value %0d never switched with P higher", j));
      if (cover_aux[j][1] == 0) fail($sformatf("coverage: aux value %0d never switched with N higher", j));
    end
    if (cover_comp_off < 20) fail("coverage: too few steps with compensation off");
    if (cover_no_value < 20) fail("coverage: too few step-4 decisions with no aux value");
    if (cover_drdy < 20) fail("coverage: too few frames with drdy");
    if (cover_no_drdy < 20) fail("coverage: too few frames without drdy");
    if (cover_first_drdy == 0) fail("coverage: no first frame after reset with pcd");
    if (cover_first_no_drdy == 0) fail("coverage: no first frame after reset without pcd");
    if (cover_unresolved < 20) fail("coverage: too few unresolved decisions");
    if (cover_clip_low == 0 || cover_clip_high == 0) fail("coverage: dout clipping not reached at both ends");
    if (first_frames_seen != resets_made + 1) fail("not every reset was followed by a frame");

    $display("resets = %0d", resets_made);
    $display("frames_with_drdy = %0d", cover_drdy);
    $display("frames_without_drdy = %0d", cover_no_drdy);
    $display("first_frames_with_drdy = %0d", cover_first_drdy);
    $display("first_frames_without_drdy = %0d", cover_first_no_drdy);
    $display("aux_steps_comp_off = %0d", cover_comp_off);
    $display("unresolved_decisions = %0d", cover_unresolved);
    $display("model_frames = %0d", cases);
    $display("model_frame_failures = %0d", model_failures);
    $display("failures = %0d", failures);
  endtask
endmodule
