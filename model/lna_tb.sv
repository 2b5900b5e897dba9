// Self-checking testbench of the LNA model: node equations, both bands, compression, noise, enable, BAND edges and unknown inputs.
`timescale 1ps / 1fs

module lna_tb;
  localparam real PI = 3.14159265358979;
  localparam real FREQUENCY = 1e9;
  localparam real STEP_PS = 50.0;        // 20 samples a period
  localparam integer PERIOD = 20;

  localparam real FREQUENCY_2G4 = 2.4e9;
  localparam integer PERIOD_2G4 = 25;    // samples in three periods at 2.4 GHz
  localparam real L_2G4 = 4.7e-9, R_2G4 = 8.86;

  real rf_in = 0.0, rf_out;
  logic en = 1'bx, band = 1'b0;
  integer failures = 0;

  // A band time constant of 200 ns, so that a 1 GHz tone can trace the gain's change after a BAND edge,
  // and a 2.4 GHz band whose IIP3 and NF differ clearly from the 1 GHz band's.
  lna #(.NOISE_BW(0.5e12 / STEP_PS), .SEED(7), .TAU_BAND(200e-9), .IIP3_DBM_2G4(-8.0), .NF_DB_2G4(6.0))
    dut (.rf_in(rf_in), .en(en), .band(band), .rf_out(rf_out));

  // LOW-FREQUENCY LIMIT
  // No capacitance but huge Cblock and Cfb, no coil, no Rbig: the solution must reduce to the
  // feedback amplifier's textbook input resistance and gain, with the cascode as a Norton source of
  // gm1 (gmc + gmbc + gdsc) / S and gds1 gdsc / S, S = gmc + gmbc + gdsc + gds1. Rf stands alone with
  // BAND low and beside the second string and its switch with BAND high. A cascode of 1 MS pins X,
  // which leaves the single device of gm1 with no output conductance.
  `define LOW_FREQUENCY .FREQUENCY(1e3), .FREQUENCY_2G4(1e3), .CBLOCK(1.0), .CFB(1.0), .CGS(0.0), .CGD(0.0), \
    .CDB(0.0), .CGS_C(0.0), .CSB_C(0.0), .CGD_C(0.0), .CDB_C(0.0), .CGS_ADDED(0.0), .CLOAD(0.0), .C_IN(0.0), \
    .C_GATE(0.0), .C_X(0.0), .C_DRAIN(0.0), .C_FB(0.0), .C_STRING(0.0), .C_GATE_DRAIN(0.0), .C_GATE_X(0.0), \
    .C_X_DRAIN(0.0), .C_IN_GATE(0.0), .C_FB_GATE(0.0), .C_FB_DRAIN(0.0), .C_STRING_DRAIN(0.0), \
    .C_STRING_FB(0.0), .C_STRING_SWITCH_ON(0.0), .C_STRING_SWITCH_OFF(0.0), .C_FB_SWITCH_ON(0.0), \
    .C_FB_SWITCH_OFF(0.0), .RBIG(1e15), .L_COIL(0.0), .R_COIL(0.0), .L_COIL_2G4(0.0), .R_COIL_2G4(0.0), \
    .C_SWITCH_OFF(0.0)
  real low_in = 0.0, low_out;
  lna #(`LOW_FREQUENCY) low (.rf_in(low_in), .en(1'b1), .band(1'b0), .rf_out(low_out));
  lna #(`LOW_FREQUENCY, .GM_C(1e6)) pinned_low (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());

  // PINNED NODE X
  // With the cascode's gm at 1 MS, X is an AC ground at 1 and 2.4 GHz as well. Whatever enters X from
  // RFOUT (gds of the cascode, wiring) returns through the cascode, and whatever loads X carries nothing,
  // so the core is a single device of gm1 with no output conductance. Cgd is left out, because its
  // current would still pass through the cascode into RFOUT.
  real pinned_out, folded_out;
  lna #(.GM_C(1e6), .CGD(0.0), .C_X(20e-15), .C_X_DRAIN(5e-15))
    pinned (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(pinned_out));
  lna #(.GM_C(1e6), .CGD(0.0), .GDS(0.0), .GDS_C(0.0), .CDB(0.0), .CGS_C(0.0), .CSB_C(0.0))
    folded (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(folded_out));
  lna #(.CGD(0.0), .C_X(20e-15), .C_X_DRAIN(5e-15)) unpinned (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());

  // MILLER FACTOR
  // At 1 MHz, with Cgd as the only capacitance and no conductance on X but the cascode's, the gate
  // sees Cgd (1 + gm1 / (gmc + gmbc)): 3 for a cascode of half M1's gm, 2 once its body adds as much.
  localparam real MILLER_CGD = 100e-15;
  `define MILLER_ONLY .FREQUENCY(1e6), .FREQUENCY_2G4(1e6), .GM(40e-3), .GM_C(20e-3), .GDS(0.0), .GDS_C(0.0), \
    .CGD(MILLER_CGD), .CGS(0.0), .CDB(0.0), .CGS_C(0.0), .CSB_C(0.0), .CGD_C(0.0), .CDB_C(0.0), .CFB(0.0), \
    .RF(1e9), .CGS_ADDED(0.0), .C_GATE(0.0), .C_X(0.0), .C_GATE_DRAIN(0.0), .C_GATE_X(0.0), .C_X_DRAIN(0.0), \
    .C_FB_GATE(0.0), .C_GATE_SW(0.0)
  lna #(`MILLER_ONLY, .GMB_C(0.0)) miller (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());
  lna #(`MILLER_ONLY, .GMB_C(20e-3)) miller_body (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());

  // SECOND STRING
  // With BAND high, a string of 3 kohm through a 100 ohm switch must solve as Rf in parallel with
  // 3.1 kohm and the string open. With BAND low, 2 kohm hanging from RFOUT into 200 fF of open switch is,
  // at 1 GHz, a shunt capacitance and conductance on RFOUT, folded into CLOAD and RO of an instance
  // whose string is open.
  localparam real STRING_R = 3000.0, STRING_SWITCH = 100.0, RF_ALONE = 1406.0;
  localparam real HANG_R = 2000.0, HANG_C = 200e-15, HANG_WRC = 2.0 * PI * FREQUENCY * HANG_R * HANG_C;
  `define STRING_BARE .C_STRING(0.0), .C_STRING_DRAIN(0.0), .C_STRING_FB(0.0), .C_STRING_SWITCH_ON(0.0), \
    .C_FB_SWITCH_ON(0.0), .C_FB_SWITCH_OFF(0.0)
  lna #(`STRING_BARE, .RF(RF_ALONE), .R_STRING(STRING_R), .R_SWITCH_FB(STRING_SWITCH), .C_STRING_SWITCH_OFF(0.0))
    string_on (.rf_in(0.0), .en(1'b1), .band(1'b1), .rf_out());
  lna #(`STRING_BARE, .RF(1.0 / (1.0 / RF_ALONE + 1.0 / (STRING_R + STRING_SWITCH))), .R_STRING(1e12),
        .C_STRING_SWITCH_OFF(0.0))
    parallel (.rf_in(0.0), .en(1'b1), .band(1'b1), .rf_out());
  lna #(`STRING_BARE, .R_STRING(HANG_R), .C_STRING_SWITCH_OFF(HANG_C), .CLOAD(150e-15), .RO(211.0))
    hanging (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());
  lna #(`STRING_BARE, .R_STRING(1e12), .C_STRING_SWITCH_OFF(0.0),
        .CLOAD(150e-15 + HANG_C / (1.0 + HANG_WRC * HANG_WRC)),
        .RO(1.0 / (1.0 / 211.0 + HANG_WRC * HANG_WRC / HANG_R / (1.0 + HANG_WRC * HANG_WRC))))
    shunted (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out());

  // SERIES BRANCH
  // Cgs' of 1 pF through a 30 ohm switch is, at 1 GHz, a shunt capacitance and conductance at the gate
  // (wRC = 0.1885), folded here into CGS and RBIG of a second instance: both must solve alike.
  localparam real SERIES_C = 1e-12, SERIES_R = 30.0, SERIES_WRC = 2.0 * PI * FREQUENCY * SERIES_R * SERIES_C;
  localparam real SHUNT_C = SERIES_C / (1.0 + SERIES_WRC * SERIES_WRC);
  localparam real SHUNT_G = SERIES_WRC * SERIES_WRC / SERIES_R / (1.0 + SERIES_WRC * SERIES_WRC);
  localparam real SERIES_CGS = 300e-15, SERIES_RBIG = 20e3;
  real series_out, shunt_out, ideal_out;
  lna #(.CGS(SERIES_CGS), .RBIG(SERIES_RBIG), .CGS_ADDED(SERIES_C), .R_SWITCH(SERIES_R), .C_SW(0.0), .C_GATE_SW(0.0))
    series (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(series_out));
  lna #(.CGS(SERIES_CGS + SHUNT_C), .RBIG(1.0 / (1.0 / SERIES_RBIG + SHUNT_G)), .CGS_ADDED(0.0))
    shunt (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(shunt_out));
  lna #(.CGS(SERIES_CGS), .RBIG(SERIES_RBIG), .CGS_ADDED(SERIES_C), .R_SWITCH(1e-6), .C_SW(0.0), .C_GATE_SW(0.0))
    ideal (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(ideal_out));

  // SECOND BAND
  // With BAND high, Cgs' of 1 pF in series with 100 fF of open switch is 90.9 fF at the gate. The 2.4 GHz
  // solution must equal the 1 GHz solution of an instance moved to 2.4 GHz with the 2.4 GHz coil and that
  // 90.9 fF folded into its gate: a swapped coil, frequency or switch state in either band fails this.
  localparam real SERIES_OFF = 100e-15, SERIES_OFF_C = SERIES_C * SERIES_OFF / (SERIES_C + SERIES_OFF);
  real off_out, moved_out;
  // The second string is left open in both, because it follows BAND too.
  lna #(.FREQUENCY_2G4(FREQUENCY_2G4), .L_COIL_2G4(L_2G4), .R_COIL_2G4(R_2G4), .CGS(SERIES_CGS),
        .CGS_ADDED(SERIES_C), .C_SWITCH_OFF(SERIES_OFF), .C_SW(0.0), .C_GATE_SW(0.0), `STRING_BARE, .R_STRING(1e12),
        .C_STRING_SWITCH_OFF(0.0))
    off (.rf_in(0.0), .en(1'b1), .band(1'b1), .rf_out(off_out));
  lna #(.FREQUENCY(FREQUENCY_2G4), .L_COIL(L_2G4), .R_COIL(R_2G4), .CGS(SERIES_CGS + SERIES_OFF_C),
        .CGS_ADDED(0.0), .C_GATE_SW(0.0), `STRING_BARE, .R_STRING(1e12), .C_STRING_SWITCH_OFF(0.0))
    moved (.rf_in(0.0), .en(1'b1), .band(1'b0), .rf_out(moved_out));

  task automatic check(input string what, input real found, input real expected, input real tolerance);
    if (!(found == found) || (found > expected + tolerance) || (found < expected - tolerance)) begin
      $display("FAIL %s: %g, expected %g within %g", what, found, expected, tolerance);
      failures = failures + 1;
    end else begin
      $display("ok   %s: %g (expected %g)", what, found, expected);
    end
  endtask

  // TONE RUN
  // Drives samples of a tone, 1 GHz unless named, counts outputs that are NaN, and returns the output's
  // amplitude at the tone and its mean square.
  integer unknown;

  task automatic tone(input integer samples, input real amplitude, output real response, output real mean_square,
                      input real frequency = FREQUENCY);
    real in_phase = 0.0, quadrature = 0.0, sum_square = 0.0, angle;
    unknown = 0;
    repeat (samples) begin
      angle = 2.0 * PI * frequency * $realtime * 1e-12;
      rf_in = amplitude * $sin(angle);
      #(STEP_PS);
      if (rf_out != rf_out) unknown = unknown + 1;
      in_phase = in_phase + rf_out * $sin(angle);
      quadrature = quadrature + rf_out * $cos(angle);
      sum_square = sum_square + rf_out * rf_out;
    end
    response = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
    mean_square = sum_square / samples;
  endtask

  real response, mean_square, gain, envelope, expected_db, load, big_input, expected;
  real cascode_sum, cascode_gm, cascode_gds, feedback;
  realtime rise, toggled;

  // Ten periods of a small 1 GHz tone, counting the outputs that are NaN
  task automatic nan_samples(input string what, input integer expected);
    tone(10 * PERIOD, 3e-3, response, mean_square);
    check(what, unknown, expected, 0);
  endtask

  // GAIN, COMPRESSION AND NOISE IN ONE BAND
  // At a third of the IIP3 amplitude the cubic takes 3/4 c3 A^2 off the fundamental. Far past the turning
  // point the output holds its peak and never folds back. A tone far below the noise leaves the added
  // noise through the gain.
  task automatic band_checks(input integer index, input string name, input real frequency, input integer period);
    tone(200 * period, 3e-3, response, mean_square, frequency);
    gain = 20.0 * $log10(response / 3e-3);
    check({name, " tone gain against the node solution, dB"}, gain, dut.gain_db[index], 0.02);
    check({name, " NaN samples at small signal"}, unknown, 0, 0);

    big_input = dut.iip3_amplitude[index] / 3.0;
    tone(200 * period, big_input, response, mean_square, frequency);
    expected_db = dut.gain_db[index] + 20.0 * $log10(1.0 + 0.75 * dut.cubic[index] * big_input * big_input);
    check({name, " compressed gain, dB"}, 20.0 * $log10(response / big_input), expected_db, 0.02);

    tone(20 * period, 10.0 * dut.iip3_amplitude[index], response, mean_square, frequency);
    check({name, " saturated output amplitude against the cubic's peak"}, response / dut.gain_magnitude[index],
          (2.0 / 3.0) * dut.turning_point[index] * 4.0 / PI, 0.15 * dut.turning_point[index]);

    tone(400 * period, 1e-9, response, mean_square, frequency);
    check({name, " output noise against NF, relative"},
          $sqrt(mean_square) / (dut.gain_magnitude[index] * dut.noise_sigma[index]), 1.0, 0.05);
  endtask

  initial begin
    // UNKNOWN EN FROM TIME ZERO
    tone(10 * PERIOD, 3e-3, response, mean_square);
    check("NaN samples with EN unknown from time zero", unknown, 10 * PERIOD, 0);

    // LOW-FREQUENCY LIMIT
    cascode_sum = low.GM_C + low.GMB_C + low.GDS_C + low.GDS;
    cascode_gm = low.GM * (low.GM_C + low.GMB_C + low.GDS_C) / cascode_sum;
    cascode_gds = low.GDS * low.GDS_C / cascode_sum;
    load = 1.0 / (1.0 / low.RO + cascode_gds);
    for (int index = 0; index < 2; index++) begin
      feedback = index ? 1.0 / (1.0 / low.RF + 1.0 / (low.R_STRING + low.R_SWITCH_FB)) : low.RF;
      expected = (feedback + load) / (1.0 + cascode_gm * load);
      expected_db = 20.0 * $log10((cascode_gm - 1.0 / feedback) * load * feedback / (load + feedback)
                                  * 2.0 * expected / (expected + low.RS));
      check(index ? "2.4 GHz band Rp, Rf beside the string, against (Rf + RL) / (1 + Gm RL), ohm"
                  : "1 GHz band Rp, Rf alone, against (Rf + RL) / (1 + Gm RL), ohm",
            low.rp_ohm[index], expected, 1e-3 * expected);
      check(index ? "2.4 GHz band gain against the feedback amplifier's, dB"
                  : "1 GHz band gain against the feedback amplifier's, dB",
            low.gain_db[index], expected_db, 0.01);
    end
    expected = (low.RF + low.RO) / (1.0 + low.GM * low.RO);
    check("Rp with X pinned against the single device with no gds, ohm", pinned_low.rp_ohm[0], expected, 1e-3 * expected);
    expected_db = 20.0 * $log10((low.GM - 1.0 / low.RF) * low.RO * low.RF / (low.RO + low.RF)
                                * 2.0 * expected / (expected + low.RS));
    check("gain with X pinned against the single device with no gds, dB", pinned_low.gain_db[0], expected_db, 0.01);
    check("bands apart once the string is beside Rf", low.rp_ohm[0] > 1.05 * low.rp_ohm[1], 1, 0);

    // PINNED NODE X
    for (int index = 0; index < 2; index++) begin
      check("gain with X pinned against the single device, dB", pinned.gain_db[index], folded.gain_db[index], 1e-4);
      check("Rp with X pinned against the single device, ohm", pinned.rp_ohm[index], folded.rp_ohm[index], 1e-3);
    end
    check("X pinned against X with the cascode's own gm",
          pinned.gain_db[0] > unpinned.gain_db[0] + 0.01 || pinned.gain_db[0] < unpinned.gain_db[0] - 0.01, 1, 0);

    // MILLER FACTOR
    check("gate capacitance against Cgd (1 + gm1 / gmc), relative", miller.c_core_f[0] / MILLER_CGD, 3.0, 1e-3);
    check("gate capacitance against Cgd (1 + gm1 / (gmc + gmbc)), relative", miller_body.c_core_f[0] / MILLER_CGD,
          2.0, 1e-3);

    // SECOND STRING
    check("2.4 GHz gain with the string against Rf in parallel, dB", string_on.gain_db[1], parallel.gain_db[1], 1e-6);
    check("2.4 GHz Rp with the string against Rf in parallel, ohm", string_on.rp_ohm[1], parallel.rp_ohm[1], 1e-6);
    check("2.4 GHz S11 with the string against Rf in parallel, dB", string_on.s11_db[1], parallel.s11_db[1], 1e-6);
    check("1 GHz gain with the string hanging against its shunt equivalent, dB", hanging.gain_db[0], shunted.gain_db[0], 1e-6);
    check("1 GHz Rp with the string hanging against its shunt equivalent, ohm", hanging.rp_ohm[0], shunted.rp_ohm[0], 1e-6);
    check("1 GHz gain with the string hanging against Rf alone", hanging.gain_db[0] < parallel.gain_db[0] - 0.01
          || hanging.gain_db[0] > parallel.gain_db[0] + 0.01, 1, 0);

    // SWITCH IN SERIES WITH CGS'
    check("gain with Cgs' through the switch against its shunt equivalent, dB", series.gain_db[0], shunt.gain_db[0], 1e-6);
    check("Rp with Cgs' through the switch against its shunt equivalent, ohm", series.rp_ohm[0], shunt.rp_ohm[0], 1e-6);
    check("gain lost to a 30 ohm switch against an ideal one", series.gain_db[0] < ideal.gain_db[0] - 0.01, 1, 0);

    // SECOND BAND
    check("2.4 GHz gain against the moved 1 GHz solution, dB", off.gain_db[1], moved.gain_db[0], 1e-6);
    check("2.4 GHz Rp against the moved 1 GHz solution, ohm", off.rp_ohm[1], moved.rp_ohm[0], 1e-6);
    check("2.4 GHz S11 against the moved 1 GHz solution, dB", off.s11_db[1], moved.s11_db[0], 1e-6);
    check("bands solved apart", off.gain_db[0] > off.gain_db[1] + 0.1 || off.gain_db[0] < off.gain_db[1] - 0.1, 1, 0);

    // DISABLED
    en = 1'b0;
    tone(20 * PERIOD, 3e-3, response, mean_square);
    check("output power with EN low", mean_square, 0.0, 0.0);
    check("NaN samples with EN low", unknown, 0, 0);

    // SETTLING
    // The tone's amplitude one time constant after EN rises is 1 - 1/e of its settled value.
    en = 1'b1;
    rise = $realtime;
    while (($realtime - rise) * 1e-12 < dut.TAU - 10e-9) #(STEP_PS);
    tone(20 * PERIOD, 3e-3, response, mean_square);
    envelope = response / (3e-3 * dut.gain_magnitude[0]);
    check("envelope one time constant after EN rises", envelope, 1.0 - $exp(-1.0), 0.01);
    check("NaN samples while settling", unknown, 0, 0);
    while (($realtime - rise) * 1e-12 < 20.0 * dut.TAU) #(STEP_PS);

    // 1 GHZ BAND
    band_checks(0, "1 GHz band", FREQUENCY, PERIOD);

    // BAND EDGE WITH EN HIGH
    // One band time constant after BAND rises the gain has gone 1 - 1/e of the way to the 2.4 GHz band's.
    band = 1'b1;
    toggled = $realtime;
    while (($realtime - toggled) * 1e-12 < dut.TAU_BAND - 5e-9) #(STEP_PS);
    tone(10 * PERIOD, 3e-3, response, mean_square);
    expected = dut.gain_magnitude[1] + (dut.gain_magnitude[0] - dut.gain_magnitude[1]) * $exp(-1.0);
    check("gain one band time constant after BAND rises, relative", response / (3e-3 * expected), 1.0, 0.005);
    check("NaN samples across the BAND edge", unknown, 0, 0);
    while (($realtime - toggled) * 1e-12 < 20.0 * dut.TAU_BAND) #(STEP_PS);

    // 2.4 GHZ BAND
    band_checks(1, "2.4 GHz band", FREQUENCY_2G4, PERIOD_2G4);

    // BAND BACK LOW
    band = 1'b0;
    toggled = $realtime;
    while (($realtime - toggled) * 1e-12 < 20.0 * dut.TAU_BAND) #(STEP_PS);
    tone(200 * PERIOD, 3e-3, response, mean_square);
    check("1 GHz gain after BAND falls again, dB", 20.0 * $log10(response / 3e-3), dut.gain_db[0], 0.02);

    // UNKNOWN AND FLOATING EN AND BAND
    en = 1'bx;
    nan_samples("NaN samples with EN unknown", 10 * PERIOD);
    en = 1'bz;
    nan_samples("NaN samples with EN floating", 10 * PERIOD);
    en = 1'b1;
    band = 1'bx;
    nan_samples("NaN samples with BAND unknown", 10 * PERIOD);
    band = 1'bz;
    nan_samples("NaN samples with BAND floating", 10 * PERIOD);
    band = 1'b0;
    nan_samples("NaN samples once BAND is low again", 0);

    // RESTART
    en = 1'b0;
    tone(10 * PERIOD, 3e-3, response, mean_square);
    check("output power after EN falls", mean_square, 0.0, 0.0);
    en = 1'b1;
    tone(10 * PERIOD, 3e-3, response, mean_square);
    check("NaN samples after EN rises again", unknown, 0, 0);
    check("envelope just after EN rises again", response / (3e-3 * dut.gain_magnitude[0]), 0.0, 0.01);

    if (failures != 0) $fatal(1, "lna_tb: %0d checks failed", failures);
    $display("lna_tb: every check passed");
    $finish;
  end
endmodule
