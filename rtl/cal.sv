`timescale 1ns / 1ps

module cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fout,
    output logic       steer,
    output logic [5:0] trim,
    output logic       done,
    output logic       err
);

  localparam int WaitClocks = 1500;
  localparam int WindowPeriods = 16;
  localparam int TimeoutClocks = 4096;
  localparam int CountBits = 13;
  localparam int HalfLsbDivisor = 800;

  typedef enum logic [2:0] {
    Waiting,
    Reference,
    Sign,
    Trial,
    Finished,
    Failed
  } phase_t;

  // reset is asserted asynchronously and released on a clock edge
  logic reset_meta_n, reset_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
    else {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  // fout synchronisers, one on each clock edge
  logic fout_rise_meta, fout_rise_sync, fout_fall_meta, fout_fall_sync;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {fout_rise_sync, fout_rise_meta} <= 2'b00;
    else {fout_rise_sync, fout_rise_meta} <= {fout_rise_meta, fout};

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) {fout_fall_sync, fout_fall_meta} <= 2'b00;
    else {fout_fall_sync, fout_fall_meta} <= {fout_fall_meta, fout};

  // At each rising edge two new half-clock samples of fout are taken in time
  // order: fout_rise_sync from two clocks back, then fout_fall_sync from one
  // and a half clocks back. An edge of fout between consecutive samples is an
  // oscillator period boundary, and a window counts the samples between its
  // first and its last boundary, so both clock edges count.
  logic last_sample;
  logic edge_early, edge_late, any_edge;
  assign edge_early = fout_rise_sync ^ last_sample;
  assign edge_late = fout_fall_sync ^ fout_rise_sync;
  assign any_edge = edge_early | edge_late;

  logic started, started_mid, started_next;
  logic [4:0] periods, periods_mid, periods_next;
  logic [CountBits-1:0] count, count_mid, count_next;

  always_comb begin
    {started_mid, periods_mid, count_mid} = {started, periods, count};
    if (started && periods != WindowPeriods[4:0] && count != '1) count_mid = count + 1'b1;
    if (edge_early && periods != WindowPeriods[4:0]) begin
      if (started) periods_mid = periods + 1'b1;
      else started_mid = 1'b1;
    end

    {started_next, periods_next, count_next} = {started_mid, periods_mid, count_mid};
    if (started_mid && periods_mid != WindowPeriods[4:0] && count_mid != '1) count_next = count_mid + 1'b1;
    if (edge_late && periods_mid != WindowPeriods[4:0]) begin
      if (started_mid) periods_next = periods_mid + 1'b1;
      else started_next = 1'b1;
    end
  end

  logic window_complete;
  assign window_complete = periods_next == WindowPeriods[4:0];

  // trial decision: the bit stays while the trim has not overshot by half an LSB
  logic [CountBits-1:0] reference;
  logic signed [CountBits:0] excess;
  logic signed [CountBits+10:0] excess_scaled;
  logic sign, keep_bit, too_fast;
  logic [4:0] magnitude, bit_under_test, settled;
  assign excess = sign ? $signed({1'b0, count_next}) - $signed({1'b0, reference})
                       : $signed({1'b0, reference}) - $signed({1'b0, count_next});
  assign excess_scaled = excess * HalfLsbDivisor;
  assign keep_bit = excess_scaled <= $signed({11'b0, reference});
  assign settled = keep_bit ? magnitude | bit_under_test : magnitude;

  // fewer counts than the reference: the offset adds current into vc
  assign too_fast = count_next <= reference;

  phase_t phase;
  logic [10:0] wait_count;
  logic [11:0] quiet_clocks;
  logic measuring;
  assign measuring = phase == Reference || phase == Sign || phase == Trial;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= Waiting;
      wait_count <= '0;
      quiet_clocks <= '0;
      last_sample <= 1'b0;
      {started, periods, count} <= '0;
      reference <= '0;
      sign <= 1'b0;
      magnitude <= '0;
      bit_under_test <= '0;
      steer <= 1'b1;
      trim <= '0;
      done <= 1'b0;
      err <= 1'b0;
    end else begin
      last_sample <= fout_fall_sync;

      if (measuring) begin
        {started, periods, count} <= {started_next, periods_next, count_next};
        if (any_edge) quiet_clocks <= '0;
        else quiet_clocks <= quiet_clocks + 1'b1;
      end

      // a window ends with the code of the next one applied at once, so the
      // period in which the code changes is its settling period
      case (phase)
        // The reference window opens two clocks after steer goes to the dump node,
        // because the synchronisers still hold fout samples from before the change,
        // and an edge among them would open the window without a settling period.
        Waiting: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == 11'(WaitClocks - 1)) steer <= 1'b0;
          if (wait_count == 11'(WaitClocks + 1)) begin
            phase <= Reference;
            {started, periods, count} <= '0;
            quiet_clocks <= '0;
          end
        end

        Reference:
          if (window_complete) begin
            phase <= Sign;
            reference <= count_next;
            steer <= 1'b1;
            {started, periods, count} <= '0;
          end

        Sign:
          if (window_complete) begin
            phase <= Trial;
            sign <= too_fast;
            bit_under_test <= 5'b10000;
            trim <= {too_fast, 5'b10000};
            {started, periods, count} <= '0;
          end

        Trial:
          if (window_complete) begin
            magnitude <= settled;
            {started, periods, count} <= '0;
            if (bit_under_test == 5'b00001) begin
              phase <= Finished;
              trim <= {sign & (settled != 5'b0), settled};
              done <= 1'b1;
            end else begin
              bit_under_test <= bit_under_test >> 1;
              trim <= {sign, settled | (bit_under_test >> 1)};
            end
          end

        Finished, Failed: ;

        default: phase <= Failed;
      endcase

      // the oscillator has stopped: give up with the analog blocks in their reset state
      if (measuring && !any_edge && quiet_clocks == 12'(TimeoutClocks - 1)) begin
        phase <= Failed;
        steer <= 1'b1;
        trim <= '0;
        done <= 1'b0;
        err <= 1'b1;
      end
    end

endmodule
