`timescale 1ns / 1ps

// limqa_cal against det traces from the tank and detector model, one case per reset
module tb_limqa_cal_model;

  localparam int MaxCases = 4096;
  localparam int MaxTanks = 8192;
  localparam int Codes = 32;
  localparam int Fields = 17;
  localparam int TraceCycles = 16;
  localparam int CalCycles = 72;
  localparam int TrialCycles = 14;
  localparam int Trials = 5;
  localparam int NoCycle = 'hFFFF;
  localparam int NotSeen = 99;
  localparam int BankCodes = 16;
  localparam int CapTrials = 6;
  localparam int CapTrialCycles = 8;
  localparam int RingTrial = 3;
  localparam int SearchCycles = 2 + CapTrials * CapTrialCycles;
  localparam int RingEnd = 2 + (RingTrial + 1) * CapTrialCycles;
  localparam int TrackTail = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b1;
  logic det = 1'b0;
  logic track = 1'b0;
  logic [3:0] cap_in = 4'd0;
  logic [4:0] tail, code;
  logic [3:0] cap;
  logic burst, det_en, az, done, error, cmp, burst_level;

  limqa_cal dut (.*);

  always #50 clk = ~clk;

  // tables from the bench
  logic [31:0] controls[MaxCases*Fields];
  logic [TraceCycles-1:0] traces[MaxTanks*Codes];
  logic [31:0] rect[MaxCases*2*BankCodes];
  int cases = 0;
  int tanks = 0;
  int tables = 0;

  // tank and detector
  int tank = 0;
  int force_det = 0;
  integer noise_seed = 1;
  int since_burst = NotSeen;
  int burst_code = 0;
  int rect_table = 0;
  int residual = 0;
  int held_code_a = 0;
  int since_az = NotSeen;
  bit compared = 1'b0;

  function automatic bit b_wins(int code_a, int code_b, logic [4:0] tail_now);
    int offset, rect_a, rect_b;
    offset = (rect_table * 2 + (tail_now == TrackTail)) * BankCodes;
    rect_a = rect[offset+code_a];
    rect_b = rect[offset+code_b];
    return rect_b > rect_a + residual;
  endfunction

  // The comparator is auto-zeroing or off whenever az is high or det_en low, so det is
  // left to wander there and the logic must ignore it. In compare mode det is valid only
  // on the third cycle on code b, and reads inverted once the source stops.
  always @(negedge clk) begin
    if (burst === 1'b1 && burst_level !== 1'b1) begin
      since_burst = 0;
      burst_code  = tail;
    end else if (burst === 1'b1) begin
      since_burst = NotSeen;
    end else if (since_burst < NotSeen) begin
      since_burst = since_burst + 1;
    end
    if (cmp === 1'b1 && az === 1'b1) begin
      held_code_a = cap;
      since_az = 0;
    end else if (since_az < NotSeen) begin
      since_az = since_az + 1;
    end
    if (cmp !== 1'b1) since_az = NotSeen;

    if (force_det == 1) det <= 1'b0;
    else if (force_det == 2) det <= 1'b1;
    else if (det_en !== 1'b1 || az !== 1'b0) det <= $random(noise_seed);
    else if (cmp === 1'b1) begin
      if (since_az == 3 && (tail === 5'd0 || tail === TrackTail)) begin
        compared = b_wins(held_code_a, cap, tail);
        det <= compared;
      end else if (since_az > 3 && since_az < NotSeen) begin
        det <= !compared;
      end else begin
        det <= $random(noise_seed);
      end
    end
    else det <= traces[tank*Codes+burst_code][since_burst < TraceCycles ? since_burst : TraceCycles-1];
  end

  // unknown outputs
  bit seen_reset = 1'b0;
  bit [9:0] unknown = '0;

  always @(negedge clk) begin
    if (seen_reset) begin
      if ($isunknown(tail)) unknown[0] = 1'b1;
      if ($isunknown(burst)) unknown[1] = 1'b1;
      if ($isunknown(det_en)) unknown[2] = 1'b1;
      if ($isunknown(az)) unknown[3] = 1'b1;
      if ($isunknown(done)) unknown[4] = 1'b1;
      if ($isunknown(error)) unknown[5] = 1'b1;
      if ($isunknown(code)) unknown[6] = 1'b1;
      if ($isunknown(cap)) unknown[7] = 1'b1;
      if ($isunknown(cmp)) unknown[8] = 1'b1;
      if ($isunknown(burst_level)) unknown[9] = 1'b1;
    end
  end

  // cycle checks
  int case_index = 0;
  int k = 0;
  bit interrupted = 1'b0;
  bit tracking = 1'b0;
  int cal_end = CalCycles;
  logic [4:0] trial_tail = 5'd0;
  logic [4:0] hold_code = 5'd0;
  logic hold_error = 1'b0;
  logic [3:0] trial_cap = 4'd0;
  bit searched = 1'b0;
  logic [3:0] found = 4'd0;
  logic last_cmp = 1'b0;
  int first_seen[Trials];
  int trials_seen[Trials];
  int first_pairs[2*CapTrials];
  int pairs_seen[2*CapTrials];

  task automatic flag(string what);
    $display("CHECK %0d %0d %s", case_index, k, what);
  endtask

  function automatic logic [3:0] resting_cap();
    return searched ? found : cap_in;
  endfunction

  // cmp may only move on an edge after which az is high, or with the comparator off
  task automatic check_cmp();
    if (cmp !== last_cmp && az !== 1'b1 && det_en === 1'b1) flag($sformatf("cmp moved to %b with az low", cmp));
    last_cmp = cmp;
  endtask

  task automatic check_hold();
    if (k == cal_end) begin
      hold_code  = code;
      hold_error = error;
      if (error === 1'b1) searched = 1'b0;
    end else if (code !== hold_code || error !== hold_error) begin
      flag($sformatf("code %0d error %b moved after done from %0d %b", code, error, hold_code, hold_error));
    end
    if (done !== 1'b1) flag("done low after the calibration");
    if (det_en !== 1'b0 || az !== 1'b0 || burst !== 1'b0) flag("det_en, az or burst high after done");
    if (cmp !== 1'b0 || burst_level !== 1'b0) flag("cmp or burst_level high after done");
    if (tail !== (mode ? code : 5'd0)) flag($sformatf("tail %0d in mode %b with code %0d", tail, mode, code));
    if (cap !== resting_cap()) flag($sformatf("cap %0d after done, expected %0d", cap, resting_cap()));
  endtask

  // Cycle k of a calibration is checked on the falling edge inside it, k = 0 being the
  // first auto-zero cycle. No code or error is shown before done, and both hold after it.
  // With track high the negm search starts SearchCycles later, or the calibration ends
  // after the ring check.
  task automatic check_cycle();
    logic [4:0] want_tail;
    logic [3:0] want_cap;
    bit want_burst, want_az, want_cmp, want_level;
    int index, phase, negm_start;

    check_cmp();
    if (tracking && k == RingEnd && done === 1'b1) cal_end = RingEnd;
    if (k >= cal_end) begin
      check_hold();
      return;
    end

    want_tail  = 5'd0;
    want_burst = 1'b0;
    want_az    = 1'b1;
    want_cmp   = 1'b0;
    want_level = 1'b0;
    want_cap   = resting_cap();
    negm_start = tracking ? SearchCycles + 2 : 2;

    if (tracking && k >= 2 && k < SearchCycles) begin
      index = (k - 2) / CapTrialCycles;
      phase = (k - 2) % CapTrialCycles;
      if (phase == 0 || phase == 3) begin
        trial_cap = cap;
        if (interrupted) first_pairs[2*index+(phase == 3)] = cap;
        else pairs_seen[2*index+(phase == 3)] = cap;
      end
      want_cap = trial_cap;
      if (index == RingTrial) begin
        want_az    = (phase < 2);
        want_burst = (phase == 2);
        if (phase >= 2) want_tail = TrackTail;
        if (phase == 3 && cap !== first_or_seen(2 * index)) flag("cap moved in the ring check");
      end else begin
        want_az    = (phase < 3);
        want_cmp   = 1'b1;
        want_burst = (phase < 6);
        want_level = (phase < 6);
        if (index > RingTrial) want_tail = TrackTail;
        if (phase == 3 && cap === first_or_seen(2 * index)) flag("code b equals code a");
      end
    end else if (tracking && k == SearchCycles) begin
      // the search ends here: cap takes the code of the last trial's winner
      if (cap !== first_or_seen(2 * CapTrials - 2) && cap !== first_or_seen(2 * CapTrials - 1))
        flag($sformatf("searched code %0d is neither code of the last trial", cap));
      searched = 1'b1;
      found = cap;
      want_cap = cap;
    end else if (k >= negm_start) begin
      index = (k - negm_start) / TrialCycles;
      phase = (k - negm_start) % TrialCycles;
      want_burst = (phase == 0);
      want_az = (phase >= 12);
      if (phase == 0) begin
        trial_tail = tail;
        if (interrupted) first_seen[index] = tail;
        else trials_seen[index] = tail;
      end
      if (phase < 12) want_tail = trial_tail;
    end
    if (burst !== want_burst) flag($sformatf("burst %b", burst));
    if (az !== want_az) flag($sformatf("az %b", az));
    if (cmp !== want_cmp) flag($sformatf("cmp %b", cmp));
    if (burst_level !== want_level) flag($sformatf("burst_level %b", burst_level));
    if (det_en !== 1'b1) flag("det_en low during the calibration");
    if (done !== 1'b0) flag("done high during the calibration");
    if (tail !== want_tail) flag($sformatf("tail %0d, the trial drives %0d", tail, want_tail));
    if (cap !== want_cap) flag($sformatf("cap %0d, expected %0d", cap, want_cap));
    if (error !== 1'b0) flag("error high during the calibration");
    if (code !== 5'd0) flag($sformatf("code %0d during the calibration", code));
  endtask

  function automatic int first_or_seen(int slot);
    return interrupted ? first_pairs[slot] : pairs_seen[slot];
  endfunction

  task automatic next_cycle();
    @(negedge clk);
    k++;
    check_cycle();
  endtask

  // A calibration begins: track is read on the edge that starts it, and with track low
  // the searched code is dropped.
  task automatic begin_calibration(bit track_read);
    tracking = track_read;
    cal_end = track_read ? SearchCycles + 2 + 5 * TrialCycles : CalCycles;
    if (!track_read) searched = 1'b0;
  endtask

  // Reset held for two cycles and released on a falling edge, which is cycle -1 of the
  // calibration that follows.
  task automatic apply_reset(bit track_next);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    seen_reset = 1'b1;
    searched = 1'b0;
    last_cmp = 1'b0;
    if (tail !== 0 || burst !== 0 || det_en !== 0 || az !== 0 || done !== 0 || error !== 0 || code !== 0 ||
        cmp !== 0 || burst_level !== 0)
      flag("outputs not cleared in reset");
    if (cap !== cap_in) flag($sformatf("cap %0d in reset, cap_in %0d", cap, cap_in));
    track = track_next;
    rst_n = 1'b1;
    k = -1;
    begin_calibration(track_next);
  endtask

  task automatic run_case(int index);
    int first_tank, final_tank, mode_cycle, start_cycle, start_width, reset_cycle;
    int final_track, first_track, cap_in_later, cap_in_cycle, track_cycle;
    int tail_in[2];
    logic [4:0] held;
    logic [3:0] held_cap;
    logic held_error, held_done;

    case_index   = index;
    first_tank   = controls[index*Fields+0];
    final_tank   = controls[index*Fields+1];
    force_det    = controls[index*Fields+2];
    mode         = controls[index*Fields+3];
    mode_cycle   = controls[index*Fields+4];
    start_cycle  = controls[index*Fields+5];
    start_width  = controls[index*Fields+6];
    noise_seed   = controls[index*Fields+7];
    reset_cycle  = controls[index*Fields+8];
    final_track  = controls[index*Fields+9];
    first_track  = controls[index*Fields+10];
    cap_in       = controls[index*Fields+11];
    cap_in_later = controls[index*Fields+12];
    cap_in_cycle = controls[index*Fields+13];
    track_cycle  = controls[index*Fields+14];
    residual     = controls[index*Fields+15];
    rect_table        = controls[index*Fields+16];
    foreach (first_seen[n]) first_seen[n] = NotSeen;
    foreach (trials_seen[n]) trials_seen[n] = NotSeen;
    foreach (first_pairs[n]) first_pairs[n] = NotSeen;
    foreach (pairs_seen[n]) pairs_seen[n] = NotSeen;
    interrupted = (start_cycle != NoCycle || reset_cycle != NoCycle);
    tank  = interrupted ? first_tank : final_tank;
    start = 1'b0;

    @(negedge clk);
    k = -1;
    apply_reset(interrupted ? first_track : final_track);

    // A start pulse cuts the calibration short. It runs on for two more cycles while start
    // crosses the synchroniser, and the restarted one begins three falling edges after start rises.
    if (start_cycle != NoCycle) begin
      while (k < start_cycle) next_cycle();
      start = 1'b1;
      track = final_track;
      for (int n = 1; n <= 2; n++) begin
        next_cycle();
        if (n == start_width) start = 1'b0;
      end
      k = -1;
      begin_calibration(final_track);
    end else if (reset_cycle != NoCycle) begin
      while (k < reset_cycle) next_cycle();
      apply_reset(final_track);
    end
    tank = final_tank;
    interrupted = 1'b0;

    // calibration to the first hold cycle
    while (k < cal_end) begin
      next_cycle();
      if (k == mode_cycle) mode = !mode;
      if (k == track_cycle) track = !track;
      if (k == cap_in_cycle) cap_in = cap_in_later;
    end
    held = code;
    held_cap = cap;
    held_error = error;
    held_done = done;
    tail_in[mode] = tail;

    // mode gates the held code
    repeat (2) begin
      mode = !mode;
      next_cycle();
      tail_in[mode] = tail;
    end

    $display({"RESULT %0d done %0d code %0d error %0d narrow %0d wide %0d cap %0d ",
              "first %0d %0d %0d %0d %0d trials %0d %0d %0d %0d %0d ",
              "first_pairs %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d ",
              "pairs %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d"},
             index, held_done, held, held_error, tail_in[1], tail_in[0], held_cap,
             first_seen[0], first_seen[1], first_seen[2], first_seen[3], first_seen[4],
             trials_seen[0], trials_seen[1], trials_seen[2], trials_seen[3], trials_seen[4],
             first_pairs[0], first_pairs[1], first_pairs[2], first_pairs[3], first_pairs[4], first_pairs[5],
             first_pairs[6], first_pairs[7], first_pairs[8], first_pairs[9], first_pairs[10], first_pairs[11],
             pairs_seen[0], pairs_seen[1], pairs_seen[2], pairs_seen[3], pairs_seen[4], pairs_seen[5],
             pairs_seen[6], pairs_seen[7], pairs_seen[8], pairs_seen[9], pairs_seen[10], pairs_seen[11]);
  endtask

  initial begin
    string controls_file, traces_file, rect_file;
    if (!$value$plusargs("controls=%s", controls_file) || !$value$plusargs("traces=%s", traces_file) ||
        !$value$plusargs("rect=%s", rect_file) || !$value$plusargs("tables=%d", tables) ||
        !$value$plusargs("cases=%d", cases) || !$value$plusargs("tanks=%d", tanks) ||
        cases < 1 || cases > MaxCases || tanks < 1 || tanks > MaxTanks || tables < 1 || tables > MaxCases) begin
      $display("ERROR tables not given");
      $finish;
    end
    $readmemh(controls_file, controls, 0, cases * Fields - 1);
    $readmemh(traces_file, traces, 0, tanks * Codes - 1);
    $readmemh(rect_file, rect, 0, tables * 2 * BankCodes - 1);

    for (int index = 0; index < cases; index++) run_case(index);

    $display("UNKNOWN %0d", $countones(unknown));
    $display("END %0d", cases);
    $finish;
  end

endmodule
