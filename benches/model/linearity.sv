// Input-power sweep of the model at one corner in one band: single-tone gain and two-tone IM3, noise off.
`timescale 1ps / 1fs
`include "lna_params.svh"

module lna_linearity;
  localparam real PI = 3.14159265358979;
  localparam real STEP_PS = 20.0;
  localparam integer WINDOW = 2500;      // 50 ns, so 20 MHz bins
  localparam real SPACING = 20e6;        // each tone this far from the band's frequency

  real rf_in = 0.0, rf_out;
  logic en = 1'b1, band;
  real pin_dbm, amplitude, settled_at, center, low, high;
  integer band_number;

  lna #(`LNA_PARAMS, .NF_DB(0.0), .NF_DB_2G4(0.0)) dut (.rf_in(rf_in), .en(en), .band(band), .rf_out(rf_out));

  // Available power of a tone behind the 50 ohm source, with rf_in as half its EMF
  function automatic real tone_amplitude(real dbm);
    return $sqrt(2.0 * dut.RS * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm(real peak);
    return 10.0 * $log10(peak * peak / (2.0 * dut.RS) / 1e-3);
  endfunction

  // DFT at four frequencies over one window
  real re[4], im[4], frequency[4];

  task automatic window(input real first, input real second);
    real angle;
    for (int k = 0; k < 4; k++) begin
      re[k] = 0.0;
      im[k] = 0.0;
    end
    repeat (WINDOW) begin
      rf_in = first * $cos(2.0 * PI * frequency[0] * $realtime * 1e-12)
              + second * $cos(2.0 * PI * frequency[1] * $realtime * 1e-12);
      #(STEP_PS);
      for (int k = 0; k < 4; k++) begin
        angle = 2.0 * PI * frequency[k] * ($realtime - STEP_PS) * 1e-12;
        re[k] = re[k] + rf_out * $cos(angle);
        im[k] = im[k] + rf_out * $sin(angle);
      end
    end
  endtask

  function automatic real peak(int k);
    return 2.0 * $sqrt(re[k] * re[k] + im[k] * im[k]) / WINDOW;
  endfunction

  initial begin
    if (!$value$plusargs("band=%d", band_number) || (band_number != 0 && band_number != 1))
      $fatal(1, "linearity: give +band=0 (1 GHz) or +band=1 (2.4 GHz)");
    band = band_number;
    center = band_number ? dut.FREQUENCY_2G4 : dut.FREQUENCY;
    low = center - SPACING;
    high = center + SPACING;
    #(30.0 * dut.TAU * 1e12);

    // SINGLE TONE
    frequency[0] = center;
    frequency[1] = center;
    frequency[2] = 3.0 * center;
    frequency[3] = 2.0 * center;
    for (pin_dbm = -40.0; pin_dbm <= 10.01; pin_dbm = pin_dbm + 1.0) begin
      amplitude = tone_amplitude(pin_dbm);
      window(amplitude, 0.0);
      $display("single %.1f %.4f", pin_dbm, 20.0 * $log10(peak(0) / amplitude));
    end

    // TWO TONES
    // Power per tone; IIP3 = Pin + (fundamental - IM3) / 2 on the worse side.
    frequency[0] = low;
    frequency[1] = high;
    frequency[2] = 2.0 * low - high;
    frequency[3] = 2.0 * high - low;
    for (pin_dbm = -40.0; pin_dbm <= 0.01; pin_dbm = pin_dbm + 2.0) begin
      amplitude = tone_amplitude(pin_dbm);
      window(amplitude, amplitude);
      $display("twotone %.1f %.4f %.4f %.4f", pin_dbm,
               pin_dbm + (dbm(peak(0)) - dbm(peak(2))) / 2.0,
               pin_dbm + (dbm(peak(1)) - dbm(peak(3))) / 2.0,
               dbm(peak(0)) - pin_dbm);
    end
    $display("model_iip3_dbm %.4f", band_number ? dut.IIP3_DBM_2G4 : dut.IIP3_DBM);
    $finish;
  end
endmodule
