// Conversion control of the quesar SAR ADC.

// Clock gate: the enable is latched while clk is low and the clock is passed while clk is high.
module quesar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated);

`ifdef QUESAR_SG13G2_CELLS
  sg13g2_lgcp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif
endmodule

// Flop whose output is high in reset, taken from the inverted output of a reset flop.
module quesar_flop_set (
  input  logic clk,
  input  logic reset_n,
  input  logic d,
  output logic q);

`ifdef QUESAR_SG13G2_CELLS
  logic q_low;

  sg13g2_dfrbp_1 flop_cell (.CLK(clk), .D(~d), .RESET_B(reset_n), .Q(q_low), .Q_N(q));
`else
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) q <= 1'b1;
    else          q <= d;
`endif
endmodule

module quesar_ctrl #(
  parameter logic [12:0] AUX_AGAINST = 13'b0000110001010  // aux value j switches against its step when bit j is set
) (
  input  logic       clk, rst_n, comp_off, outp, outn, pcd,
  output logic       trk, trkb, arm, deten, shr, clkc, dis,
  output logic [7:0] dx, dy,     // split steps 1 to 8, bit 7 is step 1
  output logic [1:0] mx, my,     // monotonic steps 9 and 10, bit 1 is step 9
  output logic [12:0] ax, ay,    // auxiliary values 0 to 12
  output logic [9:0] dout,
  output logic       drdy);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];
  assign dis   = ~run_n;

  // CYCLE COUNTER
  // Counted at the falling edge, so every decode that a rising edge samples is stable for half a
  // cycle on either side, whatever the skew between the free and the gated clocks. At a rising
  // edge it holds the number of the cycle that the edge ends. It is reset to 30, so the falling
  // edge after release brings it to 31 and the next rising edge starts cycle 0.
  logic [4:0] cycle;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) cycle <= 5'd30;
    else        cycle <= cycle + 5'd1;

  logic frame_end;
  assign frame_end = (cycle == 5'd31);

  // GATED CLOCKS
  // track_clk passes the edges that start cycles 0, 1, 20, 21 and 31, where the tracking
  // controls, the share and comparator-clock enables, the pcd capture and drdy change.
  logic track_clk, control_clk, dout_clk;
  logic track_edge;

  assign track_edge = frame_end || (cycle == 5'd0) || (cycle == 5'd19) || (cycle == 5'd20)
                      || (cycle == 5'd30);

  quesar_clock_gate track_gate   (.clk(clk), .enable(track_edge),   .gated(track_clk));
  quesar_clock_gate control_gate (.clk(clk), .enable(cycle >= 5'd20), .gated(control_clk));
  quesar_clock_gate dout_gate    (.clk(clk), .enable(frame_end),      .gated(dout_clk));

  // TRACKING CONTROLS
  logic trk_next;
  assign trk_next = frame_end || (cycle < 5'd19);

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n) begin
      trk   <= 1'b0;
      arm   <= 1'b0;
      deten <= 1'b0;
    end else begin
      trk   <= trk_next;
      arm   <= (cycle < 5'd19);
      deten <= (cycle >= 5'd30) || (cycle < 5'd19);
    end

  quesar_flop_set trkb_flop (.clk(track_clk), .reset_n(run_n), .d(~trk_next), .q(trkb));

  // SHARE PULSE
  // High from the rising to the falling edge of cycle 20, built from a rising-edge and a
  // falling-edge flop so that no clock edge races the data.
  logic shr_rise, shr_fall;

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n) shr_rise <= 1'b0;
    else        shr_rise <= (cycle == 5'd19);

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) shr_fall <= 1'b0;
    else        shr_fall <= shr_rise;

  assign shr = shr_rise & ~shr_fall;

  // COMPARATOR CLOCK
  // The enable changes just after a rising edge, while ~clk is low, so clkc cannot glitch.
  logic clkc_enable;

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n) clkc_enable <= 1'b0;
    else        clkc_enable <= (cycle >= 5'd19) && (cycle <= 5'd29);

  assign clkc = ~clk & clkc_enable;

  // COMPENSATION-OFF SYNCHRONISER
  // No reset: the edges around the reset release load both stages, so the first frame already
  // follows the pin. It runs on the falling edge, so its output is steady when frame_comp_off
  // samples it on the gated clock.
  logic [1:0] comp_sync;
  logic       frame_comp_off;

  always_ff @(negedge clk)
    comp_sync <= {comp_sync[0], comp_off};

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n)         frame_comp_off <= 1'b0;
    else if (frame_end) frame_comp_off <= comp_sync[1];

  // PRE-CHARGE-DONE CAPTURE
  logic pcd_meta, pcd_seen;

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n) begin
      pcd_meta <= 1'b0;
      pcd_seen <= 1'b0;
    end else begin
      if (cycle == 5'd19) pcd_meta <= pcd;
      if (cycle == 5'd20) pcd_seen <= pcd_meta;
    end

  // DECISION AND AUX FLOPS
  // Decision k is compared in cycle 19+k and captured at the edge that starts cycle 20+k.
  logic p_higher, n_higher;
  logic bit11;

  assign p_higher = outp & ~outn;
  assign n_higher = outn & ~outp;

  // Aux value 0 or 1 at the b2 capture, 2 to 5 at the b3 capture, 6 to 12 at the b4 capture. Step 4
  // has no value when b2, b3 and b4 each differ from the decision before.
  logic       aux_capture, every_differs;
  logic [3:0] aux_value;
  logic       aux_against;

  assign every_differs = (dx[6] != dx[7]) && (dx[5] != dx[6]) && (p_higher != dx[5]);
  assign aux_capture   = !frame_comp_off && (cycle == 5'd21 || cycle == 5'd22 || (cycle == 5'd23 && !every_differs));
  always_comb
    case (cycle)
      5'd21:   aux_value = {3'b000, p_higher != dx[7]};
      5'd22:   aux_value = {2'b00, dx[6] != dx[7], p_higher != dx[6]} + 4'd2;
      default: aux_value = {1'b0, dx[6] != dx[7], dx[5] != dx[6], p_higher != dx[5]} + 4'd6;
    endcase
  assign aux_against = AUX_AGAINST[aux_value];

  always_ff @(posedge control_clk or negedge run_n)
    if (!run_n) begin
      dx    <= '0;
      dy    <= '0;
      mx    <= '0;
      my    <= '0;
      ax    <= '0;
      ay    <= '0;
      bit11 <= 1'b0;
    end else if (frame_end) begin
      dx    <= '0;
      dy    <= '0;
      mx    <= '0;
      my    <= '0;
      ax    <= '0;
      ay    <= '0;
      bit11 <= 1'b0;
    end else begin
      for (int step = 1; step <= 8; step++)
        if (cycle == 5'(19 + step)) begin
          dx[8 - step] <= p_higher;
          dy[8 - step] <= n_higher;
        end

      for (int step = 9; step <= 10; step++)
        if (cycle == 5'(19 + step)) begin
          mx[10 - step] <= p_higher;
          my[10 - step] <= n_higher;
        end

      if (cycle == 5'd30) bit11 <= p_higher;

      if (aux_capture) begin
        if (p_higher) begin
          if (aux_against) ay[aux_value] <= 1'b1;
          else             ax[aux_value] <= 1'b1;
        end
        if (n_higher) begin
          if (aux_against) ax[aux_value] <= 1'b1;
          else             ay[aux_value] <= 1'b1;
        end
      end
    end

  // RECONSTRUCTION
  // Weights 512, 256, 128, 64, 32, 16, 8, 8, 4, 2, 1 less an offset of 4, clipped to 10 bits.
  logic [10:0] weighted;
  logic [9:0]  code;

  assign weighted = {1'b0, dx[7:1], 3'b000} + {7'd0, dx[0], 3'b000} + {8'd0, mx, bit11};
  assign code     = (weighted < 11'd4)    ? 10'd0 :
                    (weighted > 11'd1027) ? 10'd1023 : 10'(weighted - 11'd4);

  always_ff @(posedge dout_clk or negedge run_n)
    if (!run_n) dout <= '0;
    else        dout <= code;

  always_ff @(posedge track_clk or negedge run_n)
    if (!run_n) drdy <= 1'b0;
    else        drdy <= frame_end && pcd_seen;
endmodule
