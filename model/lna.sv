// Real-number model of the two-band resistive-feedback LNA, seen from its 50 ohm source through the band's coil.
`timescale 1ps / 1fs

module lna #(
  // CORE DEVICE M1
  parameter real GM = 33.2e-3,
  parameter real GDS = 1.42e-3,
  parameter real CGS = 525e-15,          // gate to source and body, overlaps included
  parameter real CGD = 101e-15,          // gate to X, overlap included
  parameter real CDB = 150e-15,          // drain junction, on X

  // CASCODE MC
  parameter real GM_C = 25.8e-3,
  parameter real GMB_C = 3.2e-3,         // body transconductance, driven by -v(X) as gm is
  parameter real GDS_C = 1.25e-3,        // X to RFOUT
  parameter real CGS_C = 105e-15,        // gate to source, overlap included, on X
  parameter real CSB_C = 51e-15,         // source junction, on X
  parameter real CGD_C = 34e-15,         // gate to drain, overlap included, on RFOUT
  parameter real CDB_C = 34e-15,         // drain junction, on RFOUT

  // PASSIVES
  parameter real RO = 211.0,
  parameter real RF = 1406.0,
  parameter real CFB = 3.0e-12,
  parameter real CGS_ADDED = 0.9e-12,     // in series with the band switch
  parameter real R_SWITCH = 5.3,         // band switch on, BAND low
  parameter real C_SWITCH_OFF = 83e-15,  // band switch off, BAND high: drain junction and overlap
  parameter real R_STRING = 3163.0,      // second Rf string, RFOUT to the string switch
  parameter real R_SWITCH_FB = 127.0,    // string switch on, BAND high
  parameter real C_STRING_SWITCH_ON = 34e-15,   // string switch at its string side, BAND high
  parameter real C_STRING_SWITCH_OFF = 14e-15,  // and BAND low
  parameter real C_FB_SWITCH_ON = 33e-15,       // string switch at FB, BAND high
  parameter real C_FB_SWITCH_OFF = 16e-15,      // and BAND low
  parameter real CBLOCK = 18.5e-12,
  parameter real RBIG = 19.4e3,
  parameter real CLOAD = 150e-15,        // mixer

  // EXTRACTED CAPACITANCE
  parameter real C_IN = 138e-15,         // node to ground, resistor ends included
  parameter real C_GATE = 83e-15,
  parameter real C_X = 0.0,
  parameter real C_DRAIN = 147e-15,
  parameter real C_FB = 34e-15,
  parameter real C_SW = 10e-15,          // switch node, its junction excluded
  parameter real C_STRING = 0.0,         // string switch node, its junction excluded
  parameter real C_GATE_DRAIN = 15e-15,  // beside the core
  parameter real C_GATE_X = 0.0,         // beside Cgd
  parameter real C_X_DRAIN = 0.0,        // beside the cascode
  parameter real C_IN_GATE = 786e-15,    // beside Cblock
  parameter real C_FB_GATE = 132e-15,    // beside Cfb
  parameter real C_FB_DRAIN = 3e-15,     // beside Rf
  parameter real C_GATE_SW = 0.0,        // beside Cgs'
  parameter real C_STRING_DRAIN = 0.0,   // beside the second string
  parameter real C_STRING_FB = 0.0,      // beside the string switch

  // SOURCE AND COILS
  parameter real RS = 50.0,
  parameter real L_COIL = 14e-9,         // BAND low
  parameter real R_COIL = 11.0,
  parameter real L_COIL_2G4 = 5.5e-9,    // BAND high
  parameter real R_COIL_2G4 = 10.37,

  // NOISE, COMPRESSION AND SETTLING
  parameter real NF_DB = 3.4,
  parameter real NF_DB_2G4 = 3.3,
  parameter real IIP3_DBM = -2.2,
  parameter real IIP3_DBM_2G4 = -2.0,
  parameter real TAU = 1.5e-6,           // s, after EN rises
  parameter real TAU_BAND = 1.8e-9,      // s, after a BAND edge
  parameter real NOISE_BW = 25e9,        // half the rate of the input samples
  parameter integer SEED = 1,
  parameter real FREQUENCY = 1e9,
  parameter real FREQUENCY_2G4 = 2.4e9
) (
  input  real  rf_in,                    // available source voltage, half the EMF
  input  logic en,
  input  logic band,                     // low 1 GHz, high 2.4 GHz
  output real  rf_out                    // RFOUT about its operating point, gain magnitude only
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;

  // SMALL-SIGNAL SOLUTION IN EACH BAND
  // Index 0 is BAND low (1 GHz), index 1 BAND high (2.4 GHz). c_core_f is the capacitance that the
  // core shows at the gate, Cblock and the pad excluded.
  real gain_db [2], phase_deg [2], rp_ohm [2], c_core_f [2], s11_db [2], gain_magnitude [2];

  // NODE EQUATIONS
  // Y v = i over the model's nodes, complex, one row a node, ground left out
  localparam integer IN = 0, GATE = 1, X = 2, DRAIN = 3, FB = 4, SWITCH = 5, STRING = 6, NODES = 7;
  localparam integer GROUND = -1;
  real y_re [NODES * NODES], y_im [NODES * NODES];
  real i_re [NODES], i_im [NODES], v_re [NODES], v_im [NODES];
  real omega;

  task automatic divide(input real a_re, input real a_im, input real b_re, input real b_im,
                        output real re, output real im);
    real d;
    d = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / d;
    im = (a_im * b_re - a_re * b_im) / d;
  endtask

  function automatic integer at(input integer row, input integer column);
    return row * NODES + column;
  endfunction

  task automatic stamp(input integer row, input integer column, input real re, input real im);
    if (row != GROUND && column != GROUND) begin
      y_re[at(row, column)] = y_re[at(row, column)] + re;
      y_im[at(row, column)] = y_im[at(row, column)] + im;
    end
  endtask

  // Conductance and capacitance in parallel between two nodes
  task automatic branch(input integer a, input integer b, input real conductance, input real capacitance);
    stamp(a, a, conductance, omega * capacitance);
    stamp(b, b, conductance, omega * capacitance);
    stamp(a, b, -conductance, -omega * capacitance);
    stamp(b, a, -conductance, -omega * capacitance);
  endtask

  // A current gm v(control) that leaves node from and enters node to
  task automatic transconductance(input integer from, input integer to, input integer control, input real gm);
    stamp(from, control, gm, 0.0);
    stamp(to, control, -gm, 0.0);
  endtask

  task automatic clear();
    for (int n = 0; n < NODES * NODES; n++) begin
      y_re[n] = 0.0;
      y_im[n] = 0.0;
    end
    for (int n = 0; n < NODES; n++) begin
      i_re[n] = 0.0;
      i_im[n] = 0.0;
    end
  endtask

  function automatic real size(input integer row, input integer column);
    return y_re[at(row, column)] * y_re[at(row, column)] + y_im[at(row, column)] * y_im[at(row, column)];
  endfunction

  task automatic swap_rows(input integer a, input integer b);
    real held;
    for (int k = 0; k < NODES; k++) begin
      held = y_re[at(a, k)];
      y_re[at(a, k)] = y_re[at(b, k)];
      y_re[at(b, k)] = held;
      held = y_im[at(a, k)];
      y_im[at(a, k)] = y_im[at(b, k)];
      y_im[at(b, k)] = held;
    end
    held = i_re[a];
    i_re[a] = i_re[b];
    i_re[b] = held;
    held = i_im[a];
    i_im[a] = i_im[b];
    i_im[b] = held;
  endtask

  // Gaussian elimination with partial pivoting, then back substitution. A quotient goes through locals
  // before it is stored in v, because vvp 13 loses a task's output into an array element picked by an
  // automatic index, and can crash on it.
  task automatic solve_nodes();
    integer pivot;
    real factor_re, factor_im, sum_re, sum_im, quotient_re, quotient_im;
    for (int column = 0; column < NODES; column++) begin
      pivot = column;
      for (int row = column + 1; row < NODES; row++)
        if (size(row, column) > size(pivot, column)) pivot = row;
      if (size(pivot, column) == 0.0) $fatal(1, "lna: the node equations are singular at node %0d", column);
      if (pivot != column) swap_rows(pivot, column);
      for (int row = column + 1; row < NODES; row++) begin
        divide(y_re[at(row, column)], y_im[at(row, column)], y_re[at(column, column)], y_im[at(column, column)],
               factor_re, factor_im);
        for (int k = column; k < NODES; k++) begin
          y_re[at(row, k)] = y_re[at(row, k)] - (factor_re * y_re[at(column, k)] - factor_im * y_im[at(column, k)]);
          y_im[at(row, k)] = y_im[at(row, k)] - (factor_re * y_im[at(column, k)] + factor_im * y_re[at(column, k)]);
        end
        i_re[row] = i_re[row] - (factor_re * i_re[column] - factor_im * i_im[column]);
        i_im[row] = i_im[row] - (factor_re * i_im[column] + factor_im * i_re[column]);
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      sum_re = i_re[row];
      sum_im = i_im[row];
      for (int k = row + 1; k < NODES; k++) begin
        sum_re = sum_re - (y_re[at(row, k)] * v_re[k] - y_im[at(row, k)] * v_im[k]);
        sum_im = sum_im - (y_re[at(row, k)] * v_im[k] + y_im[at(row, k)] * v_re[k]);
      end
      divide(sum_re, sum_im, y_re[at(row, row)], y_im[at(row, row)], quotient_re, quotient_im);
      v_re[row] = quotient_re;
      v_im[row] = quotient_im;
    end
  endtask

  // The circuit in one band, with or without the pad and Cblock
  task automatic circuit(input integer index, input bit with_input);
    clear();

    // INPUT
    if (with_input) begin
      branch(IN, GROUND, 0.0, C_IN);
      branch(IN, GATE, 0.0, CBLOCK + C_IN_GATE);
    end else begin
      stamp(IN, IN, 1.0, 0.0);
    end

    // GATE
    branch(GATE, GROUND, 1.0 / RBIG, CGS + C_GATE);
    branch(GATE, X, 0.0, CGD + C_GATE_X);
    branch(GATE, DRAIN, 0.0, C_GATE_DRAIN);
    branch(GATE, FB, 0.0, CFB + C_FB_GATE);

    // Cgs' in series with the band switch, on or off
    branch(GATE, SWITCH, 0.0, CGS_ADDED + C_GATE_SW);
    if (index) branch(SWITCH, GROUND, 0.0, C_SWITCH_OFF + C_SW);
    else branch(SWITCH, GROUND, 1.0 / R_SWITCH, C_SW);

    // M1 INTO X
    transconductance(X, GROUND, GATE, GM);
    branch(X, GROUND, GDS, CDB + CGS_C + CSB_C + C_X);

    // CASCODE
    // Its gate and body are AC grounds, so X alone drives it, through gm and gmbs.
    transconductance(DRAIN, X, X, -(GM_C + GMB_C));
    branch(X, DRAIN, GDS_C, C_X_DRAIN);

    // RFOUT
    branch(DRAIN, GROUND, 1.0 / RO, CGD_C + CDB_C + CLOAD + C_DRAIN);

    // FEEDBACK
    // Rf to FB, and the second string to its switch, which joins it to FB with BAND high
    branch(DRAIN, FB, 1.0 / RF, C_FB_DRAIN);
    branch(FB, GROUND, 0.0, C_FB + (index ? C_FB_SWITCH_ON : C_FB_SWITCH_OFF));
    branch(DRAIN, STRING, 1.0 / R_STRING, C_STRING_DRAIN);
    branch(STRING, GROUND, 0.0, C_STRING + (index ? C_STRING_SWITCH_ON : C_STRING_SWITCH_OFF));
    branch(STRING, FB, index ? 1.0 / R_SWITCH_FB : 0.0, C_STRING_FB);
  endtask

  task automatic node_solution(input integer index);
    real z_re, z_im, source_re, source_im, gain_re, gain_im, pad_re, pad_im, chip_re, chip_im;
    real in_re, in_im, s11_re, s11_im, core_re, core_im;

    omega = 2.0 * PI * (index ? FREQUENCY_2G4 : FREQUENCY);
    z_re = RS + (index ? R_COIL_2G4 : R_COIL);
    z_im = omega * (index ? L_COIL_2G4 : L_COIL);

    // SOURCE AND COIL
    // As a Norton source into the pad, for an available source voltage (half the EMF) of one
    circuit(index, 1);
    divide(1.0, 0.0, z_re, z_im, source_re, source_im);
    stamp(IN, IN, source_re, source_im);
    i_re[IN] = 2.0 * source_re;
    i_im[IN] = 2.0 * source_im;
    solve_nodes();
    gain_re = v_re[DRAIN];
    gain_im = v_im[DRAIN];

    // MATCH
    // The pad's impedance is v over the coil current (2 - v) / z; S11 is taken after the source resistance.
    pad_re = v_re[IN];
    pad_im = v_im[IN];
    divide(pad_re * z_re - pad_im * z_im, pad_re * z_im + pad_im * z_re, 2.0 - pad_re, -pad_im, chip_re, chip_im);
    in_re = z_re + chip_re - RS;
    in_im = z_im + chip_im;
    divide(in_re - RS, in_im, in_re + RS, in_im, s11_re, s11_im);

    // CORE ALONE
    // One ampere into the gate, with the pad and Cblock taken off
    circuit(index, 0);
    i_re[GATE] = 1.0;
    solve_nodes();
    divide(1.0, 0.0, v_re[GATE], v_im[GATE], core_re, core_im);

    gain_magnitude[index] = $sqrt(gain_re * gain_re + gain_im * gain_im);
    gain_db[index] = 20.0 * $log10(gain_magnitude[index]);
    phase_deg[index] = $atan2(gain_im, gain_re) * 180.0 / PI;
    rp_ohm[index] = 1.0 / core_re;
    c_core_f[index] = core_im / omega;
    s11_db[index] = 10.0 * $log10(s11_re * s11_re + s11_im * s11_im);
  endtask

  // COMPRESSION
  // y = x + c3 x^3, with c3 from the band's IIP3 as an available input power. Past the turning point of
  // the cubic the output holds its peak, so a large input saturates and never folds back.
  real iip3_amplitude [2], cubic [2], turning_point [2];

  function automatic real compress(real x, integer index);
    real clipped, limit;
    limit = turning_point[index];
    clipped = (x > limit) ? limit : (x < -limit) ? -limit : x;
    return clipped + cubic[index] * clipped * clipped * clipped;
  endfunction

  // NOISE
  // Added noise referred to the available source voltage: (F - 1) k T0 RS, T0 = 290 K.
  real noise_sigma [2];
  integer seed = SEED;

  function automatic real added_noise(integer index);
    return noise_sigma[index] * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  task automatic large_signal_terms(input integer index, input real iip3_dbm, input real nf_db);
    iip3_amplitude[index] = $sqrt(2.0 * RS * 1e-3 * 10.0 ** (iip3_dbm / 10.0));
    cubic[index] = -4.0 / (3.0 * iip3_amplitude[index] * iip3_amplitude[index]);
    turning_point[index] = iip3_amplitude[index] / 2.0;
    noise_sigma[index] = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * BOLTZMANN * 290.0 * RS * NOISE_BW);
  endtask

  // ENABLE AND SETTLING
  // A real can't hold X, so the output is NaN unless EN and BAND are each exactly 0 or 1. Settling
  // counts from the last rise of EN.
  realtime enabled_at;
  bit enabled = 0;

  function automatic real not_a_number();
    return $sqrt(-1.0);
  endfunction

  // BAND CHANGE
  // On a BAND edge the gain leaves wherever it stands for the other band's gain with the switch's time
  // constant. The cubic and the noise follow the new band at once.
  integer band_index = -1;
  real band_from;
  realtime band_at;

  function automatic real band_gain();
    return gain_magnitude[band_index]
           + (band_from - gain_magnitude[band_index]) * $exp(-($realtime - band_at) * 1e-12 / TAU_BAND);
  endfunction

  task automatic follow_band();
    integer index;
    if (band !== 1'b0 && band !== 1'b1) return;
    index = (band === 1'b1);
    if (band_index < 0) begin
      band_from = gain_magnitude[index];
      band_at = $realtime;
    end else if (index != band_index) begin
      band_from = band_gain();
      band_at = $realtime;
    end
    band_index = index;
  endtask

  // OUTPUT
  // Both bands' node solutions and large-signal terms are worked out once at time zero. The output is
  // evaluated then too, so an EN or BAND that starts unknown gives NaN at once, and on every change of
  // the input, EN or BAND after.
  real value;

  initial begin
    node_solution(0);
    node_solution(1);
    large_signal_terms(0, IIP3_DBM, NF_DB);
    large_signal_terms(1, IIP3_DBM_2G4, NF_DB_2G4);
    forever begin
      if (en === 1'b1 && !enabled) enabled_at = $realtime;
      enabled = (en === 1'b1);
      follow_band();

      if (band !== 1'b0 && band !== 1'b1) begin
        value = not_a_number();
      end else if (en === 1'b1) begin
        value = band_gain() * compress(rf_in + added_noise(band_index), band_index)
                * (1.0 - $exp(-($realtime - enabled_at) * 1e-12 / TAU));
      end else if (en === 1'b0) begin
        value = 0.0;
      end else begin
        value = not_a_number();
      end
      rf_out = value;
      @(rf_in or en or band);
    end
  end

endmodule
