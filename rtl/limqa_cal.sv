`timescale 1ns / 1ps

// Finds the negative-gm onset with a 5-trial successive-approximation search on
// the tail code, after reset and on every start pulse. Each trial sends a burst,
// waits for the tank to grow or ring down, and reads the synchronised detector as
// it stood at the end of the wait. The held code sits two below the onset and
// only reaches the tail in NARROW, once the search is done.
module limqa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       det,
    output logic [4:0] tail,
    output logic       burst,
    output logic       det_en,
    output logic       az,
    output logic       done,
    output logic       error,
    output logic [4:0] code
);

  typedef enum logic [1:0] {
    IDLE,
    ZERO,
    TRIAL,
    HOLD
  } state_t;

  // trial phases: burst, 9 wait, 2 sync, 2 tail off
  localparam logic [3:0] PhaseBurst = 4'd0;
  localparam logic [3:0] PhaseDecide = 4'd11;
  localparam logic [3:0] PhaseTailOff = 4'd12;
  localparam logic [3:0] PhaseLast = 4'd13;

  state_t     state;
  logic [3:0] phase;
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [4:0] trial_code;
  logic       det_meta, det_sync;
  logic [2:0] start_sync;
  logic       restart;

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

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= 4'd0;
      bit_index <= 3'd4;
      result    <= 5'd0;
      code      <= 5'd0;
      error     <= 1'b0;
    end else if (state == IDLE || restart) begin
      state     <= ZERO;
      phase     <= 4'd0;
      bit_index <= 3'd4;
      result    <= 5'd0;
      code      <= 5'd0;
      error     <= 1'b0;
    end else begin
      case (state)
        ZERO: begin
          if (phase == 4'd1) begin
            state <= TRIAL;
            phase <= PhaseBurst;
          end else begin
            phase <= phase + 4'd1;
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
    tail   = 5'd0;
    burst  = 1'b0;
    det_en = 1'b0;
    az     = 1'b0;
    done   = 1'b0;
    case (state)
      ZERO: begin
        det_en = 1'b1;
        az     = 1'b1;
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
