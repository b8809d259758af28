`timescale 1ns / 1ps

// compiled from the project root
`include "rtl/limqa_cal.sv"

// Flat vectors for ngspice d_cosim, which maps a vector onto its nodes MSB first
module limqa_cal_cosim (
    input  logic [4:0]  pins_in,   // clk rst_n start mode det
    output logic [14:0] pins_out   // tail[4:0] burst det_en az done error code[4:0]
);

  logic [4:0] tail, code;
  logic burst, det_en, az, done, error;

  limqa_cal cal (
      .clk   (pins_in[4]),
      .rst_n (pins_in[3]),
      .start (pins_in[2]),
      .mode  (pins_in[1]),
      .det   (pins_in[0]),
      .tail  (tail),
      .burst (burst),
      .det_en(det_en),
      .az    (az),
      .done  (done),
      .error (error),
      .code  (code)
  );

  assign pins_out = {tail, burst, det_en, az, done, error, code};

endmodule
