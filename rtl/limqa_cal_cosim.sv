`timescale 1ns / 1ps

// compiled from the project root
`include "rtl/limqa_cal.sv"

// Flat vectors for ngspice d_cosim, which maps a vector onto its nodes MSB first
module limqa_cal_cosim (
    input  logic [9:0]  pins_in,   // clk rst_n start mode det track cap_in[3:0]
    output logic [20:0] pins_out   // tail[4:0] burst det_en az done error code[4:0] cap[3:0] cmp burst_level
);

  logic [4:0] tail, code;
  logic [3:0] cap;
  logic burst, det_en, az, done, error, cmp, burst_level;

  limqa_cal cal (
      .clk        (pins_in[9]),
      .rst_n      (pins_in[8]),
      .start      (pins_in[7]),
      .mode       (pins_in[6]),
      .det        (pins_in[5]),
      .track      (pins_in[4]),
      .cap_in     (pins_in[3:0]),
      .tail       (tail),
      .burst      (burst),
      .det_en     (det_en),
      .az         (az),
      .done       (done),
      .error      (error),
      .code       (code),
      .cap        (cap),
      .cmp        (cmp),
      .burst_level(burst_level)
  );

  assign pins_out = {tail, burst, det_en, az, done, error, code, cap, cmp, burst_level};

endmodule
