`timescale 1ns / 1ps

// limqa_cal against det traces from the tank and detector model, one case per reset
module tb_limqa_cal_model;

  localparam int MaxCases = 4096;
  localparam int MaxTanks = 8192;
  localparam int Codes = 32;
  localparam int Fields = 9;
  localparam int TraceCycles = 16;
  localparam int CalCycles = 72;
  localparam int TrialCycles = 14;
  localparam int Trials = 5;
  localparam int NoCycle = 'hFFFF;
  localparam int NotSeen = 99;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b1;
  logic det = 1'b0;
  logic [4:0] tail, code;
  logic burst, det_en, az, done, error;

  limqa_cal dut (.*);

  always #50 clk = ~clk;

  // tables from the bench
  logic [31:0] controls[MaxCases*Fields];
  logic [TraceCycles-1:0] traces[MaxTanks*Codes];
  int cases = 0;
  int tanks = 0;

  // tank and detector
  int tank = 0;
  int force_det = 0;
  integer noise_seed = 1;
  int since_burst = NotSeen;
  int burst_code = 0;

  // The comparator is auto-zeroing or off whenever az is high or det_en low, so det is
  // left to wander there and the logic must ignore it.
  always @(negedge clk) begin
    if (burst === 1'b1) begin
      since_burst = 0;
      burst_code  = tail;
    end else if (since_burst < NotSeen) begin
      since_burst = since_burst + 1;
    end
    if (force_det == 1) det <= 1'b0;
    else if (force_det == 2) det <= 1'b1;
    else if (det_en !== 1'b1 || az !== 1'b0) det <= $random(noise_seed);
    else det <= traces[tank*Codes+burst_code][since_burst < TraceCycles ? since_burst : TraceCycles-1];
  end

  // unknown outputs
  bit seen_reset = 1'b0;
  bit [6:0] unknown = '0;

  always @(negedge clk) begin
    if (seen_reset) begin
      if ($isunknown(tail)) unknown[0] = 1'b1;
      if ($isunknown(burst)) unknown[1] = 1'b1;
      if ($isunknown(det_en)) unknown[2] = 1'b1;
      if ($isunknown(az)) unknown[3] = 1'b1;
      if ($isunknown(done)) unknown[4] = 1'b1;
      if ($isunknown(error)) unknown[5] = 1'b1;
      if ($isunknown(code)) unknown[6] = 1'b1;
    end
  end

  // cycle checks
  int case_index = 0;
  int k = 0;
  bit interrupted = 1'b0;
  logic [4:0] trial_tail = 5'd0;
  logic [4:0] hold_code = 5'd0;
  logic hold_error = 1'b0;
  int first_seen[Trials];
  int trials_seen[Trials];

  task automatic flag(string what);
    $display("CHECK %0d %0d %s", case_index, k, what);
  endtask

  // Cycle k of a calibration is checked on the falling edge inside it, k = 0 being the
  // first auto-zero cycle. No code or error is shown before done, and both hold after it.
  task automatic check_cycle();
    logic [4:0] want_tail;
    bit want_burst, want_az;
    int index, phase;
    if (k >= CalCycles) begin
      if (k == CalCycles) begin
        hold_code  = code;
        hold_error = error;
      end else if (code !== hold_code || error !== hold_error) begin
        flag($sformatf("code %0d error %b moved after done from %0d %b", code, error, hold_code, hold_error));
      end
      if (done !== 1'b1) flag("done low after the calibration");
      if (det_en !== 1'b0 || az !== 1'b0 || burst !== 1'b0) flag("det_en, az or burst high after done");
      if (tail !== (mode ? code : 5'd0)) flag($sformatf("tail %0d in mode %b with code %0d", tail, mode, code));
      return;
    end

    want_tail  = 5'd0;
    want_burst = 1'b0;
    want_az    = 1'b1;
    if (k >= 2) begin
      index = (k - 2) / TrialCycles;
      phase = (k - 2) % TrialCycles;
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
    if (det_en !== 1'b1) flag("det_en low during the calibration");
    if (done !== 1'b0) flag("done high during the calibration");
    if (tail !== want_tail) flag($sformatf("tail %0d, the trial drives %0d", tail, want_tail));
    if (error !== 1'b0) flag("error high during the calibration");
    if (code !== 5'd0) flag($sformatf("code %0d during the calibration", code));
  endtask

  task automatic next_cycle();
    @(negedge clk);
    k++;
    check_cycle();
  endtask

  // Reset held for two cycles and released on a falling edge, which is cycle -1 of the
  // calibration that follows.
  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    seen_reset = 1'b1;
    if (tail !== 0 || burst !== 0 || det_en !== 0 || az !== 0 || done !== 0 || error !== 0 || code !== 0)
      flag("outputs not cleared in reset");
    rst_n = 1'b1;
    k = -1;
  endtask

  task automatic run_case(int index);
    int first_tank, final_tank, mode_cycle, start_cycle, start_width, reset_cycle;
    int tail_in[2];
    logic [4:0] held;
    logic held_error, held_done;

    case_index  = index;
    first_tank  = controls[index*Fields+0];
    final_tank  = controls[index*Fields+1];
    force_det   = controls[index*Fields+2];
    mode        = controls[index*Fields+3];
    mode_cycle  = controls[index*Fields+4];
    start_cycle = controls[index*Fields+5];
    start_width = controls[index*Fields+6];
    noise_seed  = controls[index*Fields+7];
    reset_cycle = controls[index*Fields+8];
    foreach (first_seen[n]) first_seen[n] = NotSeen;
    foreach (trials_seen[n]) trials_seen[n] = NotSeen;
    interrupted = (start_cycle != NoCycle || reset_cycle != NoCycle);
    tank  = interrupted ? first_tank : final_tank;
    start = 1'b0;

    @(negedge clk);
    k = -1;
    apply_reset();

    // A start pulse cuts the calibration short. It runs on for two more cycles while start
    // crosses the synchroniser, and the restarted one begins three falling edges after start rises.
    if (start_cycle != NoCycle) begin
      while (k < start_cycle) next_cycle();
      start = 1'b1;
      for (int n = 1; n <= 2; n++) begin
        next_cycle();
        if (n == start_width) start = 1'b0;
      end
      k = -1;
    end else if (reset_cycle != NoCycle) begin
      while (k < reset_cycle) next_cycle();
      apply_reset();
    end
    tank = final_tank;
    interrupted = 1'b0;

    // calibration to the first hold cycle
    while (k < CalCycles) begin
      next_cycle();
      if (k == mode_cycle) mode = !mode;
    end
    held = code;
    held_error = error;
    held_done = done;
    tail_in[mode] = tail;

    // mode gates the held code
    repeat (2) begin
      mode = !mode;
      next_cycle();
      tail_in[mode] = tail;
    end

    $display("RESULT %0d done %0d code %0d error %0d narrow %0d wide %0d first %0d %0d %0d %0d %0d trials %0d %0d %0d %0d %0d",
             index, held_done, held, held_error, tail_in[1], tail_in[0],
             first_seen[0], first_seen[1], first_seen[2], first_seen[3], first_seen[4],
             trials_seen[0], trials_seen[1], trials_seen[2], trials_seen[3], trials_seen[4]);
  endtask

  initial begin
    string controls_file, traces_file;
    if (!$value$plusargs("controls=%s", controls_file) || !$value$plusargs("traces=%s", traces_file) ||
        !$value$plusargs("cases=%d", cases) || !$value$plusargs("tanks=%d", tanks) ||
        cases < 1 || cases > MaxCases || tanks < 1 || tanks > MaxTanks) begin
      $display("ERROR tables not given");
      $finish;
    end
    $readmemh(controls_file, controls, 0, cases * Fields - 1);
    $readmemh(traces_file, traces, 0, tanks * Codes - 1);

    for (int index = 0; index < cases; index++) run_case(index);

    $display("UNKNOWN %0d", $countones(unknown));
    $display("END %0d", cases);
    $finish;
  end

endmodule
