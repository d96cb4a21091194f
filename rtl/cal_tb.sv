`timescale 1ps / 1ps

module cal_tb;

  localparam longint HalfClock = 50_000;
  localparam longint Clock = 2 * HalfClock;
  localparam longint DoneLimit = 2_000_000_000;
  localparam int WaitClocks = 1500;
  localparam int TimeoutClocks = 4096;
  localparam int TimeoutLatency = 8;

  localparam int Normal = 0;
  localparam int StopAtReset = 1;
  localparam int StopInSearch = 2;
  localparam int ResetInSearch = 3;

  // oscillator parameters and the cases, written by cierzo.logic_bench
  `include "cal_tb_cases.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fout = 1'b0;
  logic steer, done, err;
  logic [5:0] trim;

  cal dut (.*);

  always #(HalfClock) clk = ~clk;

  // behavioural oscillator
  real offset = 0.0;
  logic running = 1'b1;
  real ramp = 0.0;

  function automatic real current();
    int code;
    code = trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]);
    if (!running) return 0.0;
    return OscillatorCurrent + (steer ? offset + level[code+31] : DumpOffset);
  endfunction

  function automatic real threshold();
    return Charge + (steer ? ChargeDifference : 0.0);
  endfunction

  // The ramp integrates its current between changes of steer, trim or running,
  // so the settling period sees the old code before the change and the new one after.
  initial forever begin
    real charging, remaining;
    realtime began;
    ramp = 0.0;
    forever begin
      charging = current();
      remaining = charging > 0.0 ? (threshold() - ramp) / charging * 1e12 : -1.0;
      if (charging > 0.0 && remaining < 0.5) break;
      began = $realtime;
      if (charging > 0.0)
        fork
          #(remaining);
          @(steer or trim or running);
        join_any
      else
        @(steer or trim or running);
      disable fork;
      ramp += charging * ($realtime - began) * 1e-12;
    end
    // an edge on a clock edge would be metastable, which RTL cannot show
    if ($time % HalfClock == 0) #1;
    fout = ~fout;
    #(FixedTime * 1e12);
  end

  // log
  always @(fout) $display("fout %0d", $time);
  always @(steer or trim or done or err) $display("state %0d %0d %0d %0d %0d", $time, steer, trim, done, err);

  longint last_edge, steer_fall, changes;
  int done_rises, err_rises;
  always @(fout) last_edge = $time;
  always @(negedge steer) steer_fall = $time;
  always @(steer or trim or done or err) changes++;
  always @(posedge done) done_rises++;
  always @(posedge err) err_rises++;

  int checks = 0, failures = 0;
  int index;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("fail %0d %s", index, what);
    end
  endtask

  task automatic release_reset();
    if ($time % HalfClock == 0) #1;
    rst_n = 1'b1;
    steer_fall = 0;
    $display("release %0d", $time);
  endtask

  task automatic expect_done(input longint released);
    fork
      wait (done);
      #(DoneLimit);
    join_any
    disable fork;
    check(done && $time - released <= DoneLimit, "done not within 2 ms of reset release");
    check(err_rises == 0, "err during a running calibration");
    #(50 * Clock);
  endtask

  task automatic expect_error();
    longint quiet_from, rise, held;
    fork
      wait (err);
      #((WaitClocks + TimeoutClocks + 50) * Clock);
    join_any
    disable fork;
    check(err, "no err after the oscillator stopped");
    if (!err) return;
    rise = $time;
    quiet_from = steer_fall > last_edge ? steer_fall : last_edge;
    check(steer_fall != 0, "no reference window before err");
    check(rise - quiet_from >= (TimeoutClocks - 1) * Clock, $sformatf("err %0d ps after the last edge, too early", rise - quiet_from));
    check(rise - quiet_from <= (TimeoutClocks + TimeoutLatency) * Clock, $sformatf("err %0d ps after the last edge, too late", rise - quiet_from));
    #(Clock);
    check(steer === 1'b1 && trim === 6'd0 && done === 1'b0, "outputs not in their reset state after err");
    held = changes;
    #(10 * TimeoutClocks * Clock);
    check(changes == held && err === 1'b1, "err state not held");
    check(done_rises == 0, "done rose in a failed calibration");
  endtask

  initial begin
    longint released;
    load_cases();
    #(20 * Clock);
    for (index = 0; index < Cases; index++) begin
      rst_n = 1'b0;
      offset = case_offset[index];
      running = case_kind[index] != StopAtReset;
      $display("case %0d %0d %e", index, case_kind[index], offset);
      #(case_delay[index]);
      done_rises = 0;
      err_rises = 0;
      release_reset();
      released = $time;

      case (case_kind[index])
        Normal: expect_done(released);

        StopAtReset: expect_error();

        StopInSearch: begin
          repeat (case_event[index]) @(fout);
          #(case_hold[index]);
          running = 1'b0;
          expect_error();
        end

        ResetInSearch: begin
          #(case_event[index]);
          check(!done, "done before the planned reset");
          rst_n = 1'b0;
          #(1000);
          check(steer === 1'b1 && trim === 6'd0 && done === 1'b0 && err === 1'b0, "outputs not reset at once by rst_n");
          #(case_hold[index]);
          done_rises = 0;
          err_rises = 0;
          release_reset();
          released = $time;
          expect_done(released);
        end

        default: check(1'b0, "unknown case kind");
      endcase
    end

    $display("finish checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(longint'(Cases) * 5 * DoneLimit);
    $display("timeout");
    $finish;
  end

endmodule
