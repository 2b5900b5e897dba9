// One tone through the model in each band, settled, written out for benches/model/readout.py.
`timescale 1ps / 1fs
`include "lna_params.svh"

module lna_tone;
  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 3e-3;      // about -40 dBm, far below compression
  localparam real STEP_PS = 25.0;        // 40 samples a period at 1 GHz, 50 in 3 periods at 2.4 GHz
  localparam integer SAMPLES = 10000;    // 250 periods at 1 GHz, 600 at 2.4 GHz

  real rf_in = 0.0, rf_out;
  logic en = 1'b1, band = 1'b0;
  string path;

  lna #(`LNA_PARAMS, .NOISE_BW(0.5e12 / STEP_PS), .SEED(1)) dut (.rf_in(rf_in), .en(en), .band(band), .rf_out(rf_out));

  task automatic tone(input string name, input real frequency);
    integer file;
    if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "tone: no +%s=FILE", name);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tone: can't write %s", path);
    repeat (SAMPLES) begin
      rf_in = AMPLITUDE * $sin(2.0 * PI * frequency * $realtime * 1e-12);
      #0.001;
      $fwrite(file, "%.9e %.9e %.9e\n", $realtime * 1e-12, rf_in, rf_out);
      #(STEP_PS - 0.001);
    end
    $fclose(file);
  endtask

  initial begin
    // 1 GHZ BAND
    #(30.0 * dut.TAU * 1e12);
    tone("out", dut.FREQUENCY);

    // 2.4 GHZ BAND
    // BAND rises with the amplifier running, as a radio would switch it.
    band = 1'b1;
    #(30.0 * dut.TAU_BAND * 1e12);
    tone("out_2g4", dut.FREQUENCY_2G4);

    // SMALL-SIGNAL SOLUTION
    $display("solved_gain_db = %.4f", dut.gain_db[0]);
    $display("phase_deg = %.2f", dut.phase_deg[0]);
    $display("rp_ohm = %.2f", dut.rp_ohm[0]);
    $display("s11_db = %.3f", dut.s11_db[0]);
    $display("solved_gain_2g4_db = %.4f", dut.gain_db[1]);
    $display("phase_2g4_deg = %.2f", dut.phase_deg[1]);
    $display("rp_2g4_ohm = %.2f", dut.rp_ohm[1]);
    $display("s11_2g4_db = %.3f", dut.s11_db[1]);
    $finish;
  end
endmodule
