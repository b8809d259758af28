`timescale 1ns / 1ps

module tb_limqa_cal;

  localparam int CalCycles = 72;
  localparam int SearchCycles = 50;
  localparam int TrackCycles = SearchCycles + CalCycles;
  localparam int RingEnd = 34;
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
  logic track = 1'b0;
  logic [3:0] cap_in = 4'd5;
  logic [4:0] tail, code;
  logic [3:0] cap;
  logic burst, det_en, az, done, error, cmp, burst_level;

  limqa_cal dut (.*);

  always #50 clk = ~clk;

  int failures = 0;
  int reset_unknowns = 0;
  bit seen_reset = 1'b0;
  bit [9:0] unknown_seen = '0;

  behaviour_t behaviour = STEP;
  int onset = 6;
  int toggle_mode = 0;
  int normal_onsets[11] = '{3, 4, 5, 6, 7, 8, 9, 16, 17, 24, 31};
  int centres[8] = '{0, 1, 3, 7, 8, 11, 14, 15};

  // tank envelope against bank code, peaking at the centre code
  int centre = 7;
  bit tracking = 1'b0;
  bit searched = 1'b0;
  logic [3:0] found = 4'd0;

  function automatic int rect(int code_now, logic [4:0] tail_now);
    int distance = code_now - centre;
    return 1000000 / (1 + distance * distance * (tail_now == 5'd2 ? 2 : 1));
  endfunction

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

  // compare mode: det is valid on the third cycle on code b only
  int code_a = 0;
  int on_b = 99;
  bit b_won = 1'b0;

  always @(negedge clk) begin
    if (burst && !burst_level) begin
      since_burst = 0;
      trial_code  = tail;
    end else begin
      since_burst = since_burst + 1;
    end
    if (cmp && az) begin
      code_a = cap;
      on_b = 0;
    end else begin
      on_b = on_b + 1;
    end
    if (behaviour == STUCK_LOW) det <= 1'b0;
    else if (behaviour == STUCK_HIGH) det <= 1'b1;
    else if (cmp && !az && on_b == 3) begin
      b_won = rect(cap, tail) > rect(code_a, tail);
      det <= b_won;
    end else if (cmp && !az && on_b > 3) det <= !b_won;
    // tail off, auto-zero or idle: det is left to wander, and the logic must ignore it
    else if (tail == 5'd0 || az || cmp) det <= $urandom(noise_seed) % 2;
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
      if ($isunknown(cap)) unknown_seen[7] = 1'b1;
      if ($isunknown(cmp)) unknown_seen[8] = 1'b1;
      if ($isunknown(burst_level)) unknown_seen[9] = 1'b1;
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
  int want_pairs[6][2];
  bit want_ring;
  int want_found;
  int probes[6][3] = '{'{5, 10, 7}, '{2, 6, 3}, '{1, 4, 2}, '{1, 1, 0}, '{1, 2, 2}, '{0, 1, 1}};

  task automatic reference_search();
    int c = 0, low = 0;
    for (int b = 4; b >= 0; b--) begin
      int t = c | (1 << b);
      want_trials[4-b] = t[4:0];
      if (!det_model(t, 9)) c = t;
    end
    want_error = (c <= 1 || c == 31);
    want_code = want_error ? 0 : c - 1;

    want_ring = 1'b0;
    want_found = -1;
    if (!tracking) return;
    for (int step = 0; step < 6; step++) begin
      int a = low + probes[step][0], b = low + probes[step][1];
      logic [4:0] trial_tail = (step > 3) ? 5'd2 : 5'd0;
      bit b_wins = (behaviour == STUCK_HIGH) ||
                   (behaviour != STUCK_LOW && rect(b, trial_tail) > rect(a, trial_tail));
      want_pairs[step][0] = a;
      want_pairs[step][1] = b;
      if (step == 3) begin
        want_ring = (behaviour == STUCK_HIGH) || (behaviour != STUCK_LOW && det_model(2, 3));
        if (want_ring) break;
      end else if (step == 5) begin
        want_found = b_wins ? b : a;
      end else if (b_wins) begin
        low += probes[step][2];
      end
    end
    if (want_ring) begin
      want_error = 1'b1;
      want_code = 0;
    end
  endtask

  function automatic logic [3:0] resting_cap();
    return searched ? found : cap_in;
  endfunction

  task automatic expect_outputs(int k);
    logic [4:0] want_tail = 5'd0;
    logic [3:0] want_cap = resting_cap();
    bit want_burst = 1'b0, want_az = 1'b1, want_cmp = 1'b0, want_level = 1'b0;
    int negm_start = tracking ? SearchCycles + 2 : 2;
    if (tracking && k >= 2 && k < SearchCycles) begin
      int step = (k - 2) / 8, phase = (k - 2) % 8;
      want_cap = want_pairs[step][phase >= 3];
      if (step == 3) begin
        want_az = (phase < 2);
        want_burst = (phase == 2);
        if (phase >= 2) want_tail = 5'd2;
      end else begin
        want_az = (phase < 3);
        want_cmp = 1'b1;
        want_burst = (phase < 6);
        want_level = (phase < 6);
        if (step > 3) want_tail = 5'd2;
      end
    end else if (k >= negm_start) begin
      int phase = (k - negm_start) % 14;
      want_burst = (phase == 0);
      want_az = (phase >= 12);
      if (phase < 12) want_tail = want_trials[(k-negm_start)/14];
    end
    if (tail !== want_tail) fail($sformatf("cycle %0d tail %0d, expected %0d", k, tail, want_tail));
    if (burst !== want_burst) fail($sformatf("cycle %0d burst %b", k, burst));
    if (az !== want_az) fail($sformatf("cycle %0d az %b", k, az));
    if (cmp !== want_cmp) fail($sformatf("cycle %0d cmp %b", k, cmp));
    if (burst_level !== want_level) fail($sformatf("cycle %0d burst_level %b", k, burst_level));
    if (cap !== want_cap) fail($sformatf("cycle %0d cap %0d, expected %0d", k, cap, want_cap));
    if (det_en !== 1'b1) fail($sformatf("cycle %0d det_en low", k));
    if (done !== 1'b0) fail($sformatf("cycle %0d done high", k));
    if (az && tail !== 5'd0 && !cmp) fail($sformatf("cycle %0d az with tail %0d", k, tail));
  endtask

  task automatic expect_hold();
    if (done !== 1'b1) fail("done low at the end of the calibration");
    if (code !== want_code[4:0]) fail($sformatf("code %0d, expected %0d", code, want_code));
    if (error !== want_error) fail($sformatf("error %b, expected %b", error, want_error));
    if (det_en !== 1'b0 || az !== 1'b0 || burst !== 1'b0) fail("det_en, az or burst high after done");
    if (cmp !== 1'b0 || burst_level !== 1'b0) fail("cmp or burst_level high after done");
    if (tail !== (mode ? want_code[4:0] : 5'd0)) fail($sformatf("mode %b tail %0d after done", mode, tail));
    if (cap !== resting_cap()) fail($sformatf("cap %0d after done, expected %0d", cap, resting_cap()));
  endtask

  // Steps through one calibration from its first auto-zero cycle, which the
  // caller has just reached on a falling clock edge. track is read as it started.
  task automatic check_calibration(bit track_read);
    int cycles;
    tracking = track_read;
    if (!tracking) searched = 1'b0;
    reference_search();
    cycles = !tracking ? CalCycles : want_ring ? RingEnd : TrackCycles;
    for (int k = 0; k < cycles; k++) begin
      if (k > 0) @(negedge clk);
      if (tracking && k == SearchCycles) begin
        searched = 1'b1;
        found = want_found[3:0];
      end
      expect_outputs(k);
      if (toggle_mode && k >= 2 && (k - 2) % 14 == 3 + (k - 2) / 14) mode = !mode;
    end
    @(negedge clk);
    if (want_error) searched = 1'b0;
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
    searched = 1'b0;
    repeat (2) @(negedge clk);
    if (tail !== 0 || burst !== 0 || det_en !== 0 || az !== 0 || done !== 0 || error !== 0 || code !== 0 ||
        cmp !== 0 || burst_level !== 0 || cap !== cap_in)
      fail("outputs not cleared in reset");
    rst_n = 1'b1;
    @(negedge clk);
    check_calibration(track);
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
    check_calibration(track);

    // start held for two cycles restarts once, from a finished calibration
    onset = 20;
    pulse_start(2);
    check_calibration(track);

    // start in the tail-off cycles of the last trial
    onset = 6;
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2 + 4 * 14 + 12) @(negedge clk);
    onset = 27;
    pulse_start(1);
    check_calibration(track);

    // capacitor search, then the negm search at the searched code
    behaviour = STEP;
    onset = 6;
    track = 1'b1;
    foreach (centres[i]) begin
      centre = centres[i];
      reset_and_check();
    end

    // a stable ring at tail code 2 ends the calibration after the ring check
    centre = 9;
    onset = 2;
    reset_and_check();
    onset = 1;
    reset_and_check();
    onset = NoOnset;
    reset_and_check();
    behaviour = STUCK_HIGH;
    reset_and_check();
    behaviour = STUCK_LOW;
    reset_and_check();

    // the searched code holds through the next calibration's search
    behaviour = STEP;
    onset = 6;
    centre = 12;
    reset_and_check();
    centre = 4;
    pulse_start(1);
    check_calibration(track);

    // track low drops it, and cap follows cap_in
    track = 1'b0;
    pulse_start(1);
    check_calibration(track);
    cap_in = 4'd11;
    @(negedge clk);
    if (cap !== 4'd11) fail($sformatf("cap %0d does not follow cap_in with track low", cap));

    // track is read as a calibration starts
    track = 1'b1;
    centre = 13;
    pulse_start(1);
    track = 1'b0;
    check_calibration(1'b1);
    track = 1'b1;

    // an error restores cap_in, which holds until the next search ends
    onset = 2;
    pulse_start(1);
    check_calibration(track);
    onset = 6;
    centre = 10;
    pulse_start(1);
    check_calibration(track);
    track = 1'b0;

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
