`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam real STEP_MV = 1.0;
  localparam real BASELINE_MV = 39.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp1, cmp2;
  logic [5:0] code1, code2;
  logic cal, park, fast, done, cal_err;

  cal_ctrl dut (.*);

  // a start-up wait past the old 7-bit count, which must neither wrap nor end early
  localparam int LONG_WAIT = 300;
  logic [5:0] long_code1, long_code2;
  logic long_cal, long_park, long_fast, long_done, long_cal_err;

  cal_ctrl #(.START_WAIT(LONG_WAIT)) long_wait (
      .clk, .rst_n, .cmp1, .cmp2, .code1(long_code1), .code2(long_code2), .cal(long_cal), .park(long_park),
      .fast(long_fast), .done(long_done), .cal_err(long_cal_err)
  );

  always #12.5 clk = ~clk;

  real offset1, offset2, noise_mv;
  integer seed;
  integer failures = 0;
  integer misses = 0;
  integer trials = 0;
  real worst = 0.0;

  function automatic real threshold(input logic [5:0] code, input logic shifted);
    return (code + (shifted ? 0.5 : 0.0)) * STEP_MV;
  endfunction

  function automatic real gauss(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // idle comparators: fired while the threshold, with offset and noise, lies above the baseline
  always @(negedge clk) begin
    cmp1 <= threshold(code1, cal) + offset1 + gauss(noise_mv) > BASELINE_MV;
    cmp2 <= threshold(code2, cal) + offset2 + gauss(noise_mv) > BASELINE_MV;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t: %s", $time, message);
    end
  endtask

  integer clocks_to_done;

  task automatic calibrate(input real first, input real second, input real sigma);
    time park_fall, fast_fall, start;
    offset1 = first;
    offset2 = second;
    noise_mv = sigma;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    check(cal && park && fast && !done && !cal_err, "reset state");
    #3 rst_n = 1'b1;
    start = $time;
    fork
      begin
        @(negedge park) park_fall = $time;
        check(cal && fast && !done, "park falls first");
        @(negedge fast) fast_fall = $time;
        check(fast_fall - park_fall >= 1000, "fast stays 1 us after park");
        check(cal && !done, "fast falls before cal");
        @(negedge cal);
        check(!done, "cal falls before done");
      end
      begin
        repeat (400) @(posedge clk);
        check(0, "no done within 400 clocks");
      end
    join_any
    disable fork;
    @(posedge clk);
    @(posedge clk);
    check(done && !park && !fast && !cal, "done state");
    clocks_to_done = ($time - start + 3) / 25;
  endtask

  // the long-wait controller follows the same search, later by the difference of the waits
  task automatic check_long_wait();
    time short_done, long_done_at;
    offset1 = 2.0;
    offset2 = -3.0;
    noise_mv = 0.0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    @(posedge done) short_done = $time;
    check(!long_done && long_park, "long wait ends early");
    fork
      @(posedge long_done) long_done_at = $time;
      begin
        repeat (LONG_WAIT + 200) @(posedge clk);
        check(0, "long wait never ends");
      end
    join_any
    disable fork;
    check(long_done_at - short_done == (LONG_WAIT - dut.START_WAIT) * 25,
          $sformatf("long wait took %0d clocks more, not %0d", (long_done_at - short_done) / 25,
                    LONG_WAIT - dut.START_WAIT));
  endtask

  // error of an operating threshold against its target below the baseline, mV
  function automatic real trim_error(input logic [5:0] code, input real offset, input real below);
    return threshold(code, 1'b0) + offset - (BASELINE_MV - below);
  endfunction

  task automatic judge(input real sigma);
    real error1, error2;
    error1 = trim_error(code1, offset1, 5.0);
    error2 = trim_error(code2, offset2, 15.0);
    trials++;
    if (error1 > 1.0 || error1 < -1.0 || error2 > 1.0 || error2 < -1.0) misses++;
    if ((error1 < 0 ? -error1 : error1) > worst) worst = error1 < 0 ? -error1 : error1;
    if ((error2 < 0 ? -error2 : error2) > worst) worst = error2 < 0 ? -error2 : error2;
    if (sigma == 0.0) begin
      check(error1 > -0.51 && error1 <= 0.51, $sformatf("noise-free trim one off by %.3f mV", error1));
      check(error2 > -0.51 && error2 <= 0.51, $sformatf("noise-free trim two off by %.3f mV", error2));
      check(!cal_err, "no error flag inside the window");
    end
  endtask

  initial begin
    integer k;
    real sigma;
    seed = 7;

    // noise-free sweep of offsets across the window
    for (k = -200; k <= 200; k += 7) begin
      calibrate(k / 10.0, -k / 12.0, 0.0);
      judge(0.0);
    end

    $display("clocks from reset release to done: %0d", clocks_to_done);
    check_long_wait();

    // flip code below 15 and a comparator that never fires
    calibrate(30.0, 0.0, 0.0);
    check(cal_err, "flip below 15 raises the error flag");
    calibrate(0.0, -40.0, 0.0);
    check(cal_err && code2 == 6'd49, "unfired search raises the error flag");

    // seeded offsets with vote noise
    for (integer level = 0; level < 2; level++) begin
      sigma = level == 0 ? 0.25 : 0.55;
      trials = 0;
      misses = 0;
      worst = 0.0;
      for (k = 0; k < 300; k++) begin
        calibrate(gauss(3.0), gauss(3.0), sigma);
        judge(sigma);
      end
      $display("noise %.2f mV: %0d of %0d trims outside 1 mV, worst %.3f mV", sigma, misses, trials, worst);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
