`timescale 1ns/1ps

// Real-number model of PICXO as its pins see it. The crystal's envelope A grows or decays
// at (Rneg(A) - Rm) / 2 Lm, where Rneg is the negative resistance of the held-current core
// at the gate: M1's fundamental over its mean current is 2 I1(x) / I0(x) for an exponential
// device, x being the gate-source amplitude A / r over n UT, and the network of M1's gate,
// source and drain turns that transconductance into Rneg. The bias loop settles the held
// current after power-up and after each test edge, and clk toggles while A exceeds the
// slicer's threshold. Phase noise follows Leeson's expression at the steady amplitude.
// The defaults date from commit 4f73dff, before the bias loop's redesign for noise, and
// the self-test benches run on them. They are older than the circuit: the model bench's
// print at tt on the present extracted core differs most in C2_F, GS_S and
// FLICKER_CORNER_HZ. The model bench passes each corner's own parameters, and
// model_amplitude holds on those.
module picxo_model #(
  parameter real FREQ_HZ    = 16.0e6,   // frequency the crystal runs at in the circuit
  parameter real Q          = 50.0e3,   // crystal's unloaded Q
  parameter real RM_OHM     = 60.0,     // motional resistance
  parameter real I0_A       = 14.35e-6, // held core current in normal mode
  parameter real TEST_RATIO = 0.405,    // test-mode over normal core current

  // M1 at its operating point, held current over transconductance
  parameter real N_UT_V      = 41.70e-3,
  parameter real N_UT_TEST_V = 40.60e-3,

  // network at M1's gate, source and drain at 16 MHz
  parameter real CG_F  = 2.056e-12,  // gate to ground, C0 and the blocks on xg included
  parameter real C1_F  = 1.102e-12,  // gate to source, M1 included
  parameter real C2_F  = 6.166e-12,  // source to ground, the error amplifier's input included
  parameter real CGD_F = 54.7e-15,
  parameter real CSD_F = 100.6e-15,
  parameter real CD_F  = 21.46e-12,  // drain bypass
  parameter real GG_S  = 0.969e-6,   // loss at the gate
  parameter real GS_S  = 16.36e-6,   // loss at the source, Rs included
  parameter real GD_S  = 326.7e-6,   // drain diode
  parameter real GDS_S = 5.90e-6,    // M1's output conductance

  // start, bias loop, slicer and detector
  parameter real START_AMP_V        = 1.0e-6,
  parameter real BIAS_TAU_S         = 10.0e-6,
  parameter real SLICER_THRESHOLD_V = 11.58e-3,
  parameter real DET_COUPLING       = 0.729,
  parameter real DET_N_UT_V         = 45.0e-3,

  // supply current
  parameter real IDD_BASE_A   = 31.61e-6,
  parameter real IDD_PER_CORE = 1.759,

  // phase noise: F of the core against Rm at 16 MHz, flicker corner of the held current
  parameter real TEMPERATURE_K     = 300.15,
  parameter real NOISE_FACTOR      = 2.992,
  parameter real FLICKER_CORNER_HZ = 157.0,

  parameter real STEP_NS = 1000.0
) (
  input  logic supply_on,   // vdd and ibias present; low holds the model at rest
  input  logic test,        // high: core at TEST_RATIO times I0_A
  output logic clk,         // slicer output, toggles while the gate amplitude exceeds the slicer's threshold
  output real  xg_amp,      // peak gate amplitude (V)
  output real  amp_diff,    // amp minus amp_ref (V)
  output real  idd          // supply current (A)
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN_J_K = 1.380649e-23;
  localparam real OMEGA = 2.0 * PI * FREQ_HZ;
  localparam real LM_H = Q * RM_OHM / OMEGA;
  localparam real R_DIVIDER = (C1_F + C2_F) / C2_F;
  localparam real STEP_S = STEP_NS * 1.0e-9;
  localparam real HALF_PERIOD_NS = 0.5e9 / FREQ_HZ;

  real amp;
  real core_current;
  real gm_large;
  real rneg_ohm;
  logic powered;

  // figures for benches, valid once the envelope is steady
  real rneg_small_ohm;
  real loss_ohm;
  real loaded_q;
  real crystal_power_w;
  real leeson_1k_dbc;
  real thermal_floor_dbc;

  // complex arithmetic
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real den;
    den = br * br + bi * bi;
    cr = (ar * br + ai * bi) / den;
    ci = (ai * br - ar * bi) / den;
  endtask

  // modified Bessel function of the first kind, orders 0 and 1
  function automatic real bessel_i(input integer order, input real x);
    real term, sum;
    integer k;
    term = (order == 0) ? 1.0 : x / 2.0;
    sum = 0.0;
    for (k = 1; k < 400 && term > 1.0e-16 * sum; k++) begin
      sum += term;
      term = term * x * x / 4.0 / (k * (k + order));
    end
    return sum;
  endfunction

  // The series overflows no double below x = 700, but we leave it at 50, where the
  // asymptotic forms are exact to 1e-6.
  function automatic real fundamental_over_mean(input real x);
    if (x < 1.0e-6) return x;
    if (x > 50.0) return 2.0 * (1.0 - 0.5 / x - 0.125 / (x * x));
    return 2.0 * bessel_i(1, x) / bessel_i(0, x);
  endfunction

  function automatic real log_bessel_i0(input real x);
    if (x > 50.0) return x - 0.5 * $ln(2.0 * PI * x) + $ln(1.0 + 0.125 / x);
    return $ln(bessel_i(0, x));
  endfunction

  // n UT follows the held current between its two operating points
  function automatic real slope_voltage(input real current);
    real share;
    share = (current / I0_A - TEST_RATIO) / (1.0 - TEST_RATIO);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return N_UT_TEST_V + share * (N_UT_V - N_UT_TEST_V);
  endfunction

  // fundamental of M1's current over its gate-source amplitude, mean current held
  function automatic real large_signal_gm(input real amplitude, input real current);
    real slope, vgs;
    slope = slope_voltage(current);
    vgs = amplitude / R_DIVIDER;
    if (vgs < 1.0e-9) return current / slope;
    return current * fundamental_over_mean(vgs / slope) / vgs;
  endfunction

  // Impedance that the core presents to the crystal's motional arm, with M1 as a
  // transconductance gm from drain to source. Node equations at the source and the
  // drain for a gate at 1 V, then the current the gate draws.
  task automatic core_impedance(input real gm, output real z_re, z_im);
    real ys_re, ys_im, y1_im, ysd_re, ysd_im, ygd_im, yd_re, yd_im;
    real a11_re, a11_im, a12_re, a12_im, a21_re, a21_im, a22_re, a22_im;
    real b1_re, b1_im, b2_re, b2_im;
    real p_re, p_im, q_re, q_im, det_re, det_im;
    real vs_re, vs_im, vd_re, vd_im, ig_re, ig_im;

    ys_re = GS_S;    ys_im = OMEGA * C2_F;
    y1_im = OMEGA * C1_F;
    ysd_re = GDS_S;  ysd_im = OMEGA * CSD_F;
    ygd_im = OMEGA * CGD_F;
    yd_re = GD_S;    yd_im = OMEGA * CD_F;

    // source: (ys + y1 + ysd + gm) vs - ysd vd = y1 + gm
    a11_re = ys_re + ysd_re + gm;  a11_im = ys_im + y1_im + ysd_im;
    a12_re = -ysd_re;              a12_im = -ysd_im;
    b1_re = gm;                    b1_im = y1_im;

    // drain: -(ysd + gm) vs + (yd + ygd + ysd) vd = ygd - gm
    a21_re = -(ysd_re + gm);       a21_im = -ysd_im;
    a22_re = yd_re + ysd_re;       a22_im = yd_im + ygd_im + ysd_im;
    b2_re = -gm;                   b2_im = ygd_im;

    cmul(a11_re, a11_im, a22_re, a22_im, p_re, p_im);
    cmul(a12_re, a12_im, a21_re, a21_im, q_re, q_im);
    det_re = p_re - q_re;  det_im = p_im - q_im;

    cmul(b1_re, b1_im, a22_re, a22_im, p_re, p_im);
    cmul(a12_re, a12_im, b2_re, b2_im, q_re, q_im);
    cdiv(p_re - q_re, p_im - q_im, det_re, det_im, vs_re, vs_im);

    cmul(a11_re, a11_im, b2_re, b2_im, p_re, p_im);
    cmul(a21_re, a21_im, b1_re, b1_im, q_re, q_im);
    cdiv(p_re - q_re, p_im - q_im, det_re, det_im, vd_re, vd_im);

    // gate: (yg + y1 + ygd) - y1 vs - ygd vd
    cmul(0.0, y1_im, vs_re, vs_im, p_re, p_im);
    cmul(0.0, ygd_im, vd_re, vd_im, q_re, q_im);
    ig_re = GG_S - p_re - q_re;
    ig_im = OMEGA * (CG_F + C1_F + CGD_F) - p_im - q_im;
    cdiv(1.0, 0.0, ig_re, ig_im, z_re, z_im);
  endtask

  // Leeson's expression, L(fm) = 10 log10[(F k T / (2 Ps)) (1 + (f0 / (2 QL fm))^2) (1 + fc / fm)]
  function automatic real leeson_dbc(input real noise_factor, input real corner_hz,
                                     input real power_w, input real q_loaded, input real offset_hz);
    return 10.0 * $log10(noise_factor * BOLTZMANN_J_K * TEMPERATURE_K / (2.0 * power_w)
                         * (1.0 + (FREQ_HZ / (2.0 * q_loaded * offset_hz)) ** 2)
                         * (1.0 + corner_hz / offset_hz));
  endfunction

  // Power in Rm at the present amplitude, and the crystal's Q loaded by the core's loss
  // with M1 off. The thermal floor is the same expression with F = 1 and no flicker.
  task automatic update_phase_noise();
    real z_re, z_im, crystal_current;
    core_impedance(gm_large, z_re, z_im);
    crystal_current = amp / $sqrt(z_re * z_re + z_im * z_im);
    crystal_power_w = 0.5 * crystal_current * crystal_current * RM_OHM;
    core_impedance(0.0, z_re, z_im);
    loss_ohm = z_re;
    loaded_q = OMEGA * LM_H / (RM_OHM + loss_ohm);
    leeson_1k_dbc = leeson_dbc(NOISE_FACTOR, FLICKER_CORNER_HZ, crystal_power_w, loaded_q, 1.0e3);
    thermal_floor_dbc = leeson_dbc(1.0, 0.0, crystal_power_w, loaded_q, 1.0e3);
  endtask

  initial begin
    real z_re, z_im;
    core_impedance(I0_A / N_UT_V, z_re, z_im);
    rneg_small_ohm = -z_re;
  end

  // envelope and bias, one step at a time; power-up starts the crystal from a small
  // amplitude and the held current from zero
  initial begin
    real target, z_re, z_im;
    amp = 0.0;
    core_current = 0.0;
    gm_large = 0.0;
    rneg_ohm = 0.0;
    powered = 1'b0;
    forever begin
      #(STEP_NS);
      if (!supply_on) begin
        amp = 0.0;
        core_current = 0.0;
      end else begin
        if (!powered) amp = START_AMP_V;
        target = test ? TEST_RATIO * I0_A : I0_A;
        core_current = target + (core_current - target) * $exp(-STEP_S / BIAS_TAU_S);
        gm_large = large_signal_gm(amp, core_current);
        core_impedance(gm_large, z_re, z_im);
        rneg_ohm = -z_re;
        amp = amp * $exp((rneg_ohm - RM_OHM) / (2.0 * LM_H) * STEP_S);
        if (amp > 1.0e-3) update_phase_noise();
      end
      powered = supply_on;
    end
  end

  assign xg_amp = amp;
  assign amp_diff = DET_N_UT_V * log_bessel_i0(DET_COUPLING * amp / DET_N_UT_V);
  assign idd = supply_on ? IDD_BASE_A + IDD_PER_CORE * core_current : 0.0;

  // slicer: a pulse that has begun ends with its falling edge, so clk rests low
  initial begin
    clk = 1'b0;
    forever begin
      #(HALF_PERIOD_NS);
      if (clk) clk = 1'b0;
      else if (supply_on && amp > SLICER_THRESHOLD_V) clk = 1'b1;
    end
  end

endmodule
