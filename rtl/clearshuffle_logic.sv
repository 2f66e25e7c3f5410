// Conversion control of the clearshuffle-sar converter: sequencer, SAR register, DEM pointer and mode logic.
module clearshuffle_logic #(
  parameter logic [14:0] SEED = 15'h1ACE,     // no pointer repeats in the first 48 frames
  parameter int          ECG_PERIOD = 2000   // cycles per frame in ECG mode
) (
  input  logic        clk,
  input  logic        rst_n,          // asynchronous, active low
  input  logic        en,
  input  logic        mode,           // 0: 250 kS/s, 1: one frame per ECG_PERIOD cycles
  input  logic        dem_en,
  input  logic        comp_p,         // comparator latch, high when the P top plate is higher

  output logic        track_b,        // low closes the sampling switches
  output logic        comp_clk,       // comparator evaluates while high
  output logic [30:0] unit_p_b,       // DEM units, low pulls the bottom plate to VSS
  output logic [30:0] unit_n_b,
  output logic [3:0]  lsb_p_b,        // D3 to D0 groups, low pulls to VSS
  output logic [3:0]  lsb_n_b,
  output logic [9:0]  code,
  output logic        done,
  output logic [4:0]  pointer         // start unit of the frame in progress
);

  localparam int FRAME = 16;
  localparam int WAIT_LAST = ECG_PERIOD - FRAME - 1;

  // RESET AND PIN SYNCHRONISERS
  logic [1:0] reset_chain;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign rst_sync_n = reset_chain[1];

  logic [2:0] pins_meta, pins;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      pins_meta <= '0;
      pins      <= '0;
    end else begin
      pins_meta <= {dem_en, mode, en};
      pins      <= pins_meta;
    end

  logic en_sync, mode_sync, dem_sync;
  assign {dem_sync, mode_sync, en_sync} = pins;

  // SEQUENCER
  logic        in_frame;
  logic [3:0]  cycle;
  logic [10:0] wait_count;
  logic        frame_end, start;

  assign frame_end = in_frame && cycle == 4'd15;
  assign start     = en_sync && (!mode_sync || wait_count == 11'(WAIT_LAST));

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      in_frame   <= 1'b0;
      cycle      <= '0;
      wait_count <= 11'(WAIT_LAST);
    end else if (in_frame) begin
      cycle <= cycle + 4'd1;
      if (frame_end) begin
        in_frame   <= en_sync && !mode_sync;
        wait_count <= '0;
      end
    end else begin
      if (start) begin
        in_frame <= 1'b1;
        cycle    <= '0;
      end
      if (wait_count != 11'(WAIT_LAST))
        wait_count <= wait_count + 11'd1;
    end

  logic next_in_frame;
  logic [3:0] next_cycle;

  always_comb begin
    next_in_frame = in_frame ? (!frame_end || (en_sync && !mode_sync)) : start;
    next_cycle    = in_frame ? cycle + 4'd1 : 4'd0;
  end

  // TRACK AND COMPARATOR ENABLE
  // Track and the bottom-plate controls leave active low, because each passes one
  // interface inverter in the analog core.
  logic track, comp_en;

  assign track_b = !track;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      track   <= 1'b0;
      comp_en <= 1'b0;
    end else begin
      track   <= next_in_frame && next_cycle < 4'd4;
      comp_en <= next_in_frame && next_cycle >= 4'd4 && next_cycle <= 4'd13;
    end

  clock_gate comparator_gate (.clk(clk), .enable(comp_en), .gated(comp_clk));

  // SAR REGISTER AND MONOTONIC SWITCHING
  // The decision of cycle k (4 to 13) is bit 13-k, taken at the next edge. It also
  // pulls group 12-k down on the side that compared higher.
  logic [9:0] bits;
  logic [8:0] switch_p, switch_n;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      bits     <= '0;
      switch_p <= '0;
      switch_n <= '0;
    end else if (next_in_frame && next_cycle == 4'd0) begin
      bits     <= '0;
      switch_p <= '0;
      switch_n <= '0;
    end else if (in_frame && cycle >= 4'd4 && cycle <= 4'd13) begin
      bits[4'd13 - cycle] <= comp_p;
      if (cycle <= 4'd12) begin
        switch_p[4'd12 - cycle] <= comp_p;
        switch_n[4'd12 - cycle] <= !comp_p;
      end
    end

  // CODE OUTPUT
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code <= '0;
      done <= 1'b0;
    end else begin
      done <= in_frame && cycle == 4'd14;
      if (in_frame && cycle == 4'd14)
        code <= bits;
    end

  // DEM POINTER
  logic [14:0] prbs_state;
  logic [9:0]  unused_high_bits;
  logic [4:0]  low_bits;

  prbs15 #(.SEED(SEED)) sequence_generator (
    .clk(clk),
    .rst_n(rst_sync_n),
    .step(in_frame && cycle == 4'd14),
    .state(prbs_state)
  );

  assign {unused_high_bits, low_bits} = prbs_state;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      pointer <= '0;
    else if (next_in_frame && next_cycle == 4'd0)
      pointer <= !dem_sync ? 5'd0 : (low_bits == 5'd31 ? 5'd0 : low_bits);

  logic [30:0] unit_p, unit_n;

  barrel_shifter shifter_p (.request(switch_p[8:4]), .pointer(pointer), .unit(unit_p));
  barrel_shifter shifter_n (.request(switch_n[8:4]), .pointer(pointer), .unit(unit_n));

  assign unit_p_b = ~unit_p;
  assign unit_n_b = ~unit_n;
  assign lsb_p_b  = ~switch_p[3:0];
  assign lsb_n_b  = ~switch_n[3:0];

endmodule
