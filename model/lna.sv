// Real-number model of the two-band resistive-feedback LNA, seen from its 50 ohm source through the band's coil.
`timescale 1ps / 1fs

class lna_complex;
  real re, im;

  function new(real re = 0.0, real im = 0.0);
    this.re = re;
    this.im = im;
  endfunction
endclass

module lna #(
  // CORE DEVICE M1
  parameter real GM = 35.7e-3,
  parameter real GDS = 1.26e-3,
  parameter real CGS = 557e-15,          // gate to source and body, overlaps included
  parameter real CGD = 158e-15,          // gate to drain, overlap included
  parameter real CDB = 159e-15,          // drain junction

  // PASSIVES
  parameter real RO = 264.0,
  parameter real RF = 1410.0,
  parameter real CFB = 3.0e-12,
  parameter real CGS_ADDED = 0.9e-12,     // in series with the band switch
  parameter real R_SWITCH = 5.0,         // band switch on, BAND low
  parameter real C_SWITCH_OFF = 81e-15,  // band switch off, BAND high: drain junction and overlap
  parameter real CBLOCK = 18.9e-12,
  parameter real RBIG = 20.0e3,
  parameter real CLOAD = 150e-15,        // mixer

  // EXTRACTED CAPACITANCE
  parameter real C_IN = 138e-15,         // node to ground, resistor ends included
  parameter real C_GATE = 83e-15,
  parameter real C_DRAIN = 147e-15,
  parameter real C_FB = 34e-15,
  parameter real C_SW = 10e-15,          // switch node, its junction excluded
  parameter real C_GATE_DRAIN = 15e-15,  // beside Cgd
  parameter real C_IN_GATE = 786e-15,    // beside Cblock
  parameter real C_FB_GATE = 132e-15,    // beside Cfb
  parameter real C_FB_DRAIN = 3e-15,     // beside Rf
  parameter real C_GATE_SW = 0.0,        // beside Cgs'

  // SOURCE AND COILS
  parameter real RS = 50.0,
  parameter real L_COIL = 14e-9,         // BAND low
  parameter real R_COIL = 11.0,
  parameter real L_COIL_2G4 = 4.7e-9,    // BAND high
  parameter real R_COIL_2G4 = 8.86,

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
  // Index 0 is BAND low (1 GHz), index 1 BAND high (2.4 GHz).
  real gain_db [2], phase_deg [2], rp_ohm [2], s11_db [2], gain_magnitude [2];
  real omega;

  function automatic lna_complex add(lna_complex a, lna_complex b);
    lna_complex z = new(a.re + b.re, a.im + b.im);
    return z;
  endfunction

  function automatic lna_complex sub(lna_complex a, lna_complex b);
    lna_complex z = new(a.re - b.re, a.im - b.im);
    return z;
  endfunction

  function automatic lna_complex mul(lna_complex a, lna_complex b);
    lna_complex z = new(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    return z;
  endfunction

  function automatic lna_complex div(lna_complex a, lna_complex b);
    real d = b.re * b.re + b.im * b.im;
    lna_complex z = new((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
    return z;
  endfunction

  function automatic lna_complex g(real conductance);
    lna_complex z = new(conductance, 0.0);
    return z;
  endfunction

  function automatic lna_complex jwc(real capacitance);
    lna_complex z = new(0.0, omega * capacitance);
    return z;
  endfunction

  function automatic lna_complex inv(lna_complex a);
    return div(g(1.0), a);
  endfunction

  function automatic real magnitude(lna_complex a);
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction

  task automatic node_solution(input integer index);
    lna_complex y_a, y_b, y_c, y_sum, y_feedback, y_added, y_switch, y_gate, y_drain, drain_per_gate, y_core;
    lna_complex z_source, y_block, y_pad, pad_per_half_emf, gate_per_pad, gain, z_in, s11;

    omega = 2.0 * PI * (index ? FREQUENCY_2G4 : FREQUENCY);

    // Feedback T: Cfb from the gate to FB, Rf from FB to the drain, FB's own shunt; taken to a
    // gate-drain branch and two shunts (star to delta), with Cgd and the wiring across beside it
    y_a = add(jwc(CFB), jwc(C_FB_GATE));
    y_b = add(g(1.0 / RF), jwc(C_FB_DRAIN));
    y_c = jwc(C_FB);
    y_sum = add(add(y_a, y_b), y_c);
    y_feedback = add(div(mul(y_a, y_b), y_sum), jwc(CGD + C_GATE_DRAIN));

    // Cgs' in series with the band switch, on or off, whose node has its own shunt. Bands are picked
    // with if and else, because vvp 13 crashes on a conditional operator between class handles.
    y_added = jwc(CGS_ADDED + C_GATE_SW);
    if (index) y_switch = jwc(C_SWITCH_OFF + C_SW);
    else y_switch = add(g(1.0 / R_SWITCH), jwc(C_SW));

    // NODE SHUNTS
    y_gate = add(add(jwc(CGS + C_GATE), g(1.0 / RBIG)), div(mul(y_a, y_c), y_sum));
    y_gate = add(y_gate, div(mul(y_added, y_switch), add(y_added, y_switch)));
    y_drain = add(add(g(1.0 / RO + GDS), jwc(CDB + CLOAD + C_DRAIN)), div(mul(y_b, y_c), y_sum));

    // DRAIN NODE: gm vg + y_drain vd + y_feedback (vd - vg) = 0
    drain_per_gate = div(sub(y_feedback, g(GM)), add(y_drain, y_feedback));

    // GATE NODE: i = y_gate vg + y_feedback (vg - vd)
    y_core = add(y_gate, mul(y_feedback, sub(g(1.0), drain_per_gate)));

    // INPUT NETWORK
    // Source and coil in series into RFIN, which has its wiring shunt, then Cblock to the gate.
    if (index) z_source = new(RS + R_COIL_2G4, omega * L_COIL_2G4);
    else z_source = new(RS + R_COIL, omega * L_COIL);
    y_block = add(jwc(CBLOCK), jwc(C_IN_GATE));
    y_pad = add(jwc(C_IN), inv(add(inv(y_block), inv(y_core))));
    pad_per_half_emf = div(g(2.0), add(g(1.0), mul(z_source, y_pad)));
    gate_per_pad = div(y_block, add(y_block, y_core));
    gain = mul(mul(drain_per_gate, gate_per_pad), pad_per_half_emf);

    z_in = sub(add(z_source, inv(y_pad)), g(RS));
    s11 = div(sub(z_in, g(RS)), add(z_in, g(RS)));

    gain_magnitude[index] = magnitude(gain);
    gain_db[index] = 20.0 * $log10(gain_magnitude[index]);
    phase_deg[index] = $atan2(gain.im, gain.re) * 180.0 / PI;
    rp_ohm[index] = 1.0 / y_core.re;
    s11_db[index] = 20.0 * $log10(magnitude(s11));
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
