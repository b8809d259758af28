`timescale 1ns / 1ps

// Calibrates the tank after reset and on every start pulse. With track high it first
// searches the capacitor code, comparing the tank's envelope at pairs of bank codes
// under a running source, and checks that the tank does not ring at tail code 2. With
// track low the bank follows cap_in. It then finds the negative-gm onset with a 5-trial
// successive-approximation search on the tail code, and holds the code two below the
// onset, which reaches the tail only in NARROW.
module limqa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       det,
    input  logic       track,
    input  logic [3:0] cap_in,
    output logic [4:0] tail,
    output logic       burst,
    output logic       det_en,
    output logic       az,
    output logic       done,
    output logic       error,
    output logic [4:0] code,
    output logic [3:0] cap,
    output logic       cmp,
    output logic       burst_level
);

  typedef enum logic [2:0] {
    IDLE,
    ZERO,
    CAP_TRIAL,
    TRIAL,
    HOLD
  } state_t;

  // negm trial phases: burst, 9 wait, 2 sync, 2 tail off
  localparam logic [3:0] PhaseBurst = 4'd0;
  localparam logic [3:0] PhaseDecide = 4'd11;
  localparam logic [3:0] PhaseTailOff = 4'd12;
  localparam logic [3:0] PhaseLast = 4'd13;

  // capacitor trial phases: 3 on code a, 3 on code b, 2 sync
  localparam logic [3:0] PhaseOnB = 4'd3;
  localparam logic [3:0] PhaseSourceOff = 4'd6;
  localparam logic [3:0] PhaseCapDecide = 4'd7;

  // ring check phases: 2 auto-zero at tail 0, burst, 3 wait, 2 sync
  localparam logic [3:0] PhaseRingBurst = 4'd2;

  // capacitor steps: three coarse compares in WIDE, the ring check, two adjacent compares
  localparam logic [2:0] StepRing = 3'd3;
  localparam logic [2:0] StepLast = 3'd5;
  localparam logic [4:0] TrackTail = 5'd2;

  state_t     state;
  logic [3:0] phase;
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [4:0] trial_code;
  logic       det_meta, det_sync;
  logic [2:0] start_sync;
  logic       restart;

  logic       searching;
  logic       searched;
  logic [2:0] cap_step;
  logic [3:0] low;
  logic [3:0] found;
  logic [3:0] offset_a, offset_b, step_up;
  logic [3:0] code_a, code_b, ring_code, trial_cap;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det_meta   <= 1'b0;
      det_sync   <= 1'b0;
      start_sync <= 3'b000;
    end else begin
      det_meta   <= det;
      det_sync   <= det_meta;
      start_sync <= {start_sync[1:0], start};
    end
  end

  assign restart    = start_sync[1] & ~start_sync[2];
  assign trial_code = result | (5'b00001 << bit_index);

  // probes and the upper part of each window, as offsets from its lowest code
  always_comb begin
    case (cap_step)
      3'd0:    {offset_a, offset_b, step_up} = {4'd5, 4'd10, 4'd7};
      3'd1:    {offset_a, offset_b, step_up} = {4'd2, 4'd6, 4'd3};
      3'd2:    {offset_a, offset_b, step_up} = {4'd1, 4'd4, 4'd2};
      3'd4:    {offset_a, offset_b, step_up} = {4'd1, 4'd2, 4'd2};
      default: {offset_a, offset_b, step_up} = {4'd0, 4'd1, 4'd1};
    endcase
  end

  assign code_a    = low + offset_a;
  assign code_b    = low + offset_b;
  assign ring_code = low + 4'd1;
  assign trial_cap = (cap_step == StepRing) ? ring_code : (phase < PhaseOnB) ? code_a : code_b;

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= 4'd0;
      bit_index <= 3'd4;
      result    <= 5'd0;
      code      <= 5'd0;
      error     <= 1'b0;
      searching <= 1'b0;
      searched  <= 1'b0;
      cap_step  <= 3'd0;
      low       <= 4'd0;
      found     <= 4'd0;
    end else if (state == IDLE || restart) begin
      state     <= ZERO;
      phase     <= 4'd0;
      bit_index <= 3'd4;
      result    <= 5'd0;
      code      <= 5'd0;
      error     <= 1'b0;
      searching <= track;
      cap_step  <= 3'd0;
      low       <= 4'd0;
      // A calibration with track low, or one after an error, drops the searched code,
      // so cap follows cap_in until a new search ends.
      if (!track || error) searched <= 1'b0;
    end else begin
      case (state)
        ZERO: begin
          if (phase == 4'd1) begin
            state <= TRIAL;
            phase <= 4'd0;
            if (searching) state <= CAP_TRIAL;
          end else begin
            phase <= phase + 4'd1;
          end
        end

        CAP_TRIAL: begin
          if (phase != PhaseCapDecide) begin
            phase <= phase + 4'd1;
          end else if (cap_step == StepRing) begin
            // det_sync holds det as sampled at the end of the third wait cycle
            if (det_sync) begin
              state    <= HOLD;
              error    <= 1'b1;
            end else begin
              phase    <= 4'd0;
              cap_step <= cap_step + 3'd1;
            end
          end else if (cap_step == StepLast) begin
            state     <= ZERO;
            phase     <= 4'd0;
            searching <= 1'b0;
            searched  <= 1'b1;
            found     <= det_sync ? code_b : code_a;
          end else begin
            // b wins when its envelope came out above the one held at the auto-zero
            if (det_sync) low <= low + step_up;
            phase    <= 4'd0;
            cap_step <= cap_step + 3'd1;
          end
        end

        TRIAL: begin
          // det_sync now holds det as sampled on the edge that closed the wait
          if (phase == PhaseDecide && !det_sync) result <= trial_code;

          if (phase != PhaseLast) begin
            phase <= phase + 4'd1;
          end else if (bit_index != 3'd0) begin
            phase     <= PhaseBurst;
            bit_index <= bit_index - 3'd1;
          end else begin
            state <= HOLD;
            // result is the largest stable code c: onset c + 1, held code c - 1
            if (result <= 5'd1 || result == 5'd31) begin
              error <= 1'b1;
              code  <= 5'd0;
            end else begin
              code <= result - 5'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // outputs
  always_comb begin
    tail        = 5'd0;
    burst       = 1'b0;
    det_en      = 1'b0;
    az          = 1'b0;
    done        = 1'b0;
    cmp         = 1'b0;
    burst_level = 1'b0;
    cap         = (searched && !error) ? found : cap_in;
    case (state)
      ZERO: begin
        det_en = 1'b1;
        az     = 1'b1;
      end
      CAP_TRIAL: begin
        det_en = 1'b1;
        cap    = trial_cap;
        if (cap_step == StepRing) begin
          az    = (phase < PhaseRingBurst);
          burst = (phase == PhaseRingBurst);
          if (phase >= PhaseRingBurst) tail = TrackTail;
        end else begin
          // cmp stays high through the sync cycles, since it may only move while az is high
          cmp         = 1'b1;
          az          = (phase < PhaseOnB);
          burst       = (phase < PhaseSourceOff);
          burst_level = (phase < PhaseSourceOff);
          if (cap_step > StepRing) tail = TrackTail;
        end
      end
      TRIAL: begin
        det_en = 1'b1;
        burst  = (phase == PhaseBurst);
        az     = (phase >= PhaseTailOff);
        if (phase < PhaseTailOff) tail = trial_code;
      end
      HOLD: begin
        done = 1'b1;
        if (mode) tail = code;
      end
      default: ;
    endcase
  end

endmodule
