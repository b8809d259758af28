`timescale 1ns / 1ps

module tb_limqa_cal;

  localparam int CalCycles = 72;
  localparam int NoOnset = 99;

  // detector behaviours
  typedef enum {
    STEP,      // det high from the second wait cycle when the code is at or above the onset
    RING,      // stable codes ring above threshold until the last wait cycle, unstable ones cross only in it
    LATE_FLIP, // det inverts in the sync cycles, so only a sample at the end of the wait reads right
    STUCK_LOW,
    STUCK_HIGH
  } behaviour_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b1;
  logic det = 1'b0;
  logic [4:0] tail, code;
  logic burst, det_en, az, done, error;

  limqa_cal dut (.*);

  always #50 clk = ~clk;

  int failures = 0;
  int reset_unknowns = 0;
  bit seen_reset = 1'b0;
  bit [7:0] unknown_seen = '0;

  behaviour_t behaviour = STEP;
  int onset = 6;
  int toggle_mode = 0;
  int normal_onsets[11] = '{3, 4, 5, 6, 7, 8, 9, 16, 17, 24, 31};

  // behavioural detector
  int since_burst = 99;
  int trial_code = 0;
  int unsigned noise_seed = 32'd1234;

  function automatic bit det_model(input int code_now, input int phase);
    bit unstable;
    unstable = (code_now >= onset);
    case (behaviour)
      STUCK_LOW:  det_model = 1'b0;
      STUCK_HIGH: det_model = 1'b1;
      STEP:       det_model = unstable && phase >= 2;
      RING:       det_model = unstable ? (phase >= 9) : (phase <= 8);
      LATE_FLIP:  det_model = (phase >= 10) ? !unstable : (unstable && phase >= 2);
      default:    det_model = 1'b0;
    endcase
  endfunction

  always @(negedge clk) begin
    if (burst) begin
      since_burst = 0;
      trial_code  = tail;
    end else begin
      since_burst = since_burst + 1;
    end
    if (behaviour == STUCK_LOW) det <= 1'b0;
    else if (behaviour == STUCK_HIGH) det <= 1'b1;
    // tail off or idle: det is left to wander, and the logic must ignore it
    else if (tail == 5'd0) det <= $urandom(noise_seed) % 2;
    else det <= det_model(trial_code, since_burst);
    noise_seed = noise_seed + 1;
  end

  // unknown outputs
  always @(negedge clk) begin
    if (seen_reset) begin
      if ($isunknown(tail)) unknown_seen[0] = 1'b1;
      if ($isunknown(burst)) unknown_seen[1] = 1'b1;
      if ($isunknown(det_en)) unknown_seen[2] = 1'b1;
      if ($isunknown(az)) unknown_seen[3] = 1'b1;
      if ($isunknown(done)) unknown_seen[4] = 1'b1;
      if ($isunknown(error)) unknown_seen[5] = 1'b1;
      if ($isunknown(code)) unknown_seen[6] = 1'b1;
    end
  end

  task automatic fail(string what);
    failures++;
    $display("FAIL %0t onset %0d behaviour %s: %s", $time, onset, behaviour.name(), what);
  endtask

  // reference search
  logic [4:0] want_trials[5];
  int want_code;
  bit want_error;

  task automatic reference_search();
    int c = 0;
    for (int b = 4; b >= 0; b--) begin
      int t = c | (1 << b);
      want_trials[4-b] = t[4:0];
      if (!det_model(t, 9)) c = t;
    end
    want_error = (c <= 1 || c == 31);
    want_code = want_error ? 0 : c - 1;
  endtask

  task automatic expect_outputs(int k);
    logic [4:0] want_tail = 5'd0;
    bit want_burst = 1'b0, want_az = 1'b1;
    if (k >= 2) begin
      int phase = (k - 2) % 14;
      want_burst = (phase == 0);
      want_az = (phase >= 12);
      if (phase < 12) want_tail = want_trials[(k-2)/14];
    end
    if (tail !== want_tail) fail($sformatf("cycle %0d tail %0d, expected %0d", k, tail, want_tail));
    if (burst !== want_burst) fail($sformatf("cycle %0d burst %b", k, burst));
    if (az !== want_az) fail($sformatf("cycle %0d az %b", k, az));
    if (det_en !== 1'b1) fail($sformatf("cycle %0d det_en low", k));
    if (done !== 1'b0) fail($sformatf("cycle %0d done high", k));
    if (az && tail !== 5'd0) fail($sformatf("cycle %0d az with tail %0d", k, tail));
  endtask

  task automatic expect_hold();
    if (done !== 1'b1) fail("done low after 72 cycles");
    if (code !== want_code[4:0]) fail($sformatf("code %0d, expected %0d", code, want_code));
    if (error !== want_error) fail($sformatf("error %b, expected %b", error, want_error));
    if (det_en !== 1'b0 || az !== 1'b0 || burst !== 1'b0) fail("det_en, az or burst high after done");
    if (tail !== (mode ? want_code[4:0] : 5'd0)) fail($sformatf("mode %b tail %0d after done", mode, tail));
  endtask

  // Steps through one calibration from its first auto-zero cycle, which the
  // caller has just reached on a falling clock edge.
  task automatic check_calibration();
    reference_search();
    for (int k = 0; k < CalCycles; k++) begin
      if (k > 0) @(negedge clk);
      expect_outputs(k);
      if (toggle_mode && k >= 2 && (k - 2) % 14 == 3 + (k - 2) / 14) mode = !mode;
    end
    @(negedge clk);
    expect_hold();

    // mode gates the held code
    mode = !mode;
    @(negedge clk);
    expect_hold();
    mode = !mode;
    @(negedge clk);
    expect_hold();
  endtask

  task automatic reset_and_check();
    @(negedge clk);
    rst_n = 1'b0;
    seen_reset = 1'b1;
    repeat (2) @(negedge clk);
    if (tail !== 0 || burst !== 0 || det_en !== 0 || az !== 0 || done !== 0 || error !== 0 || code !== 0)
      fail("outputs not cleared in reset");
    rst_n = 1'b1;
    @(negedge clk);
    check_calibration();
  endtask

  // Pulses start and returns on the falling edge of the restarted calibration's first cycle.
  task automatic pulse_start(int width);
    start = 1'b1;
    repeat (width) @(negedge clk);
    start = 1'b0;
    repeat (3 - width) @(negedge clk);
  endtask

  initial begin
    // normal onsets
    foreach (normal_onsets[i]) begin
      behaviour = STEP;
      onset = normal_onsets[i];
      reset_and_check();
    end

    // too low an onset, or none
    behaviour = STEP;
    onset = 2;
    reset_and_check();
    onset = 1;
    reset_and_check();
    onset = NoOnset;
    reset_and_check();

    // reset in WIDE, then NARROW
    mode = 1'b0;
    onset = 6;
    reset_and_check();
    mode = 1'b1;
    @(negedge clk);
    if (tail !== 5'd4) fail($sformatf("NARROW after WIDE calibration drives tail %0d", tail));

    // mode toggles inside every trial
    toggle_mode = 1;
    onset = 7;
    reset_and_check();
    onset = 13;
    reset_and_check();
    toggle_mode = 0;
    mode = 1'b1;

    // stuck detector
    behaviour = STUCK_LOW;
    reset_and_check();
    behaviour = STUCK_HIGH;
    reset_and_check();

    // ring above threshold that decays within the wait
    behaviour = RING;
    onset = 5;
    reset_and_check();
    onset = 12;
    reset_and_check();

    // decision taken from the end of the wait
    behaviour = LATE_FLIP;
    onset = 9;
    reset_and_check();

    // start during a calibration restarts it
    behaviour = STEP;
    onset = 6;
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2 + 14 + 5) @(negedge clk);
    onset = 10;
    pulse_start(1);
    check_calibration();

    // start held for two cycles restarts once, from a finished calibration
    onset = 20;
    pulse_start(2);
    check_calibration();

    // start in the tail-off cycles of the last trial
    onset = 6;
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2 + 4 * 14 + 12) @(negedge clk);
    onset = 27;
    pulse_start(1);
    check_calibration();

    foreach (unknown_seen[i]) reset_unknowns += unknown_seen[i];
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
