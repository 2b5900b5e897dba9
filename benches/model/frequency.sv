// Gain and S11 of the model's node solution over frequency in both bands, at one corner's parameters.
`timescale 1ps / 1fs
`include "lna_params.svh"

module lna_frequency;
  localparam integer POINTS = 53;
  localparam real START = 0.4e9, STOP = 3.0e9;   // 50 MHz apart, inside the transistors' sweeps

  initial $display("frequency_hz gain_db s11_db gain_2g4_db s11_2g4_db");

  // One instance a frequency, each solving both bands there with the corner's own coils. Each prints
  // its line at its own time step, so the lines come out in order.
  for (genvar point = 0; point < POINTS; point++) begin : sweep
    localparam real FREQUENCY = START + point * (STOP - START) / (POINTS - 1);
    real rf_out;
    lna #(`LNA_PARAMS, .FREQUENCY(FREQUENCY), .FREQUENCY_2G4(FREQUENCY))
      dut (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(rf_out));
    initial #(point + 1) $display("%.6e %.4f %.4f %.4f %.4f", FREQUENCY, dut.gain_db[0], dut.s11_db[0],
                                  dut.gain_db[1], dut.s11_db[1]);
  end

  initial #(POINTS + 1) $finish(0);
endmodule
