// One 1 GHz tone through the model, settled, written out for benches/model/readout.py.
`timescale 1ps / 1fs
`include "lna_params.svh"

module lna_tone;
  localparam real PI = 3.14159265358979;
  localparam real FREQUENCY = 1e9;
  localparam real AMPLITUDE = 3e-3;      // about -40 dBm, far below compression
  localparam real STEP_PS = 20.0;
  localparam integer SAMPLES = 10000;    // 200 periods

  real rf_in = 0.0, rf_out;
  logic en = 1'b1;
  string path;
  integer file;

  lna #(`LNA_PARAMS, .NOISE_BW(0.5e12 / STEP_PS), .SEED(1)) dut (.rf_in(rf_in), .en(en), .rf_out(rf_out));

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tone: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tone: can't write %s", path);

    // SETTLING
    #(30.0 * dut.TAU * 1e12);

    // TONE
    repeat (SAMPLES) begin
      rf_in = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-12);
      #0.001;
      $fwrite(file, "%.9e %.9e %.9e\n", $realtime * 1e-12, rf_in, rf_out);
      #(STEP_PS - 0.001);
    end
    $fclose(file);

    // SMALL-SIGNAL SOLUTION
    $display("solved_gain_db = %.4f", dut.gain_db);
    $display("phase_deg = %.2f", dut.phase_deg);
    $display("rp_ohm = %.2f", dut.rp_ohm);
    $display("s11_db = %.3f", dut.s11_db);
    $finish;
  end
endmodule
