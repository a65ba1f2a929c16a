`timescale 1ns/1ps

// Amplitudes are differential peak volts at the LO frequency. Defaults are the tt figures of
// the block benches named beside them; a corner file of defparam lines can replace any of them.
module lmq_model_analog #(
  parameter real STEP_NS          = 0.2,

  // supply and temperature, tt corner
  parameter real VDD              = 1.2,
  parameter real TEMP_C           = 27.0,

  // filter, lmq_ppf
  parameter real PPF_C_I          = 143e-15,      // netlist, xcip
  parameter real PPF_C_Q          = 150e-15,      // netlist, xcqp
  parameter real PPF_R_POLY       = 818.7,        // tt, ppf bench: fc_zero_ghz 1.3273 with sqrt(C_I C_Q)
  parameter real PPF_V_CM         = 0.3,          // lo common mode on the tuning sources
  parameter real PPF_BETA         = 78.53e-3,     // tt, ppf bench: fitted to vtune_2g/4g/6g_v and fc_top_ghz
  parameter real PPF_VTH          = 0.495,        // tt, ppf bench: same fit, body effect included
  parameter real PPF_N            = 1.36,         // tt, ppf bench: same fit
  parameter real R_SOURCE         = 50.0,         // lo source, a side

  // buffers, lmq_cml
  parameter real BUF_GAIN_2G      = 3.2025,       // tt, cml_gain bench: gain_2g
  parameter real BUF_GAIN_4G      = 3.107,        // tt, cml_gain bench: gain_4g
  parameter real BUF_GAIN_6G      = 2.612,        // tt, cml_gain bench: gain_6g
  parameter real BUF_SWING_FACTOR = 0.72,         // tt, cml_gain bench: swing_mvpp over gain times the model's filter output

  // detector, lmq_det
  parameter real DET_K            = 20.3,         // tt, det_gain bench: s_mv_per_db at 2, 4, 6 ghz and 360, 600 mvpp
  parameter real DET_A_SAT        = 0.245,        // tt, det_gain bench: same fit
  parameter real DET_F_IN         = 1.74e9,       // tt, det_gain bench: same fit
  parameter real DET_K_MISMATCH   = 0.0,          // q squarer gain over i squarer gain, less one
  parameter real DET_OFFSET_V     = -0.05e-3,     // tt, det_gain bench: offset_mv at 4 ghz, 360 mvpp, less a quarter dac step
  parameter real DET_CAL_LOSS_DB  = -7.09,        // tt, det_cal bench: cal_loss_db at 4 ghz
  parameter real DET_POLE_HZ      = 87.6e6,       // tt, det_path bench: det_pole_mhz

  // trim dac, lmq_dac
  parameter real DAC_STEP_V       = 7.54e-3,      // tt, dac_step bench: dac_step_mv at 4 ghz
  parameter real DAC_ZERO_CODE    = 31.75,        // netlist: 63.5 units steered, a set bit onto load_n

  // ota and cint, lmq_ota
  parameter real OTA_GM           = 121.2e-6,     // tt, ota_gain bench: gm_us
  parameter real OTA_GAIN_DB      = 40.29,        // tt, ota_gain bench: gain_db
  parameter real OTA_I_TAIL       = 10e-6,        // netlist, xtail
  parameter real OTA_I_BOOST      = 59.8e-6,      // tt, ota_gain bench: ota_slew_ns 29.35
  parameter real OTA_V_BOOST      = 0.1,          // netlist: replica threshold
  parameter real OTA_BOOST_EDGE   = 0.02,
  parameter real OTA_POLE_HZ      = 85.3e6,       // tt, det_path bench: ota_pole_mhz
  parameter real OTA_V_CAL        = 0.8585,       // tt, ota_gain bench: cal_level_v
  parameter real OTA_V_MAX        = 0.992,        // tt, ota_gain bench: v_top_v
  parameter real OTA_V_MIN        = 0.0,
  parameter real C_VTUNE          = 2.277e-12,    // tt, ota_gain bench: gm_us over 2 pi ugf_mhz
  parameter real C_PARKED         = 58e-15,       // tt, cmp_chain bench: gain_per_mv 10.46 over a 5 ns half
  parameter real SWITCH_TAU_NS    = 3.0,          // estimate: rst or az switch, about 1.5 kohm, on cint

  // comparator, lmq_cmp
  parameter real CMP_OFFSET_V     = 34.7e-3,      // tt, cmp_chain bench: balance_uv -3322 times gain_per_mv
  parameter real CMP_DELAY_NS     = 0.54          // tt, cmp_chain bench: delay_pos_ps and delay_neg_ps
) (
  input  logic       clk,
  input  logic [5:0] trim,
  input  logic       half,
  input  logic       cal,
  input  logic       rst,
  input  logic       park,
  input  logic       az,
  input  real        lo_frequency,
  input  real        lo_amplitude,
  input  real        offset,
  output logic       cmp,
  output real        vtune,
  output real        imbalance_db,
  output real        detector_v,
  output real        amplitude_i,
  output real        amplitude_q
);

  localparam real PI        = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;

  localparam real UT    = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;
  localparam real A0    = 10.0 ** (OTA_GAIN_DB / 20.0);
  localparam real R_OUT = A0 / OTA_GM;
  localparam real V_LIN = OTA_I_TAIL / OTA_GM;

  function automatic real softplus(input real x);
    return (x > 30.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real sigmoid(input real x);
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // linear through the bench points at 2, 4 and 6 ghz, extended beyond them
  function automatic real across_band(input real f, input real at_2g, input real at_4g, input real at_6g);
    real value;
    if (f < 4e9)
      value = at_2g + (at_4g - at_2g) * (f - 2e9) / 2e9;
    else
      value = at_4g + (at_6g - at_4g) * (f - 4e9) / 2e9;
    return (value > 0.0) ? value : 0.0;
  endfunction

  // tuning nmos at zero vds, the derivative of the ekv current in its drain voltage
  function automatic real channel_conductance(input real vt);
    real width, x;
    width = 2.0 * PPF_N * UT;
    x = (vt - PPF_V_CM - PPF_VTH) / width;
    return PPF_BETA * width * softplus(x) * sigmoid(x);
  endfunction

  function automatic real ppf_resistance(input real vt);
    return 1.0 / (1.0 / PPF_R_POLY + channel_conductance(vt));
  endfunction

  function automatic real centre_frequency(input real vt);
    return 1.0 / (2.0 * PI * ppf_resistance(vt) * $sqrt(PPF_C_I * PPF_C_Q));
  endfunction

  // both branches load the source alike: Y = sum of jwC / (1 + jwRC)
  function automatic real source_ratio(input real f, input real r);
    real w, real_y, imag_y;
    w = 2.0 * PI * f;
    real_y = w * w * r * PPF_C_I * PPF_C_I / (1.0 + (w * r * PPF_C_I) ** 2)
           + w * w * r * PPF_C_Q * PPF_C_Q / (1.0 + (w * r * PPF_C_Q) ** 2);
    imag_y = w * PPF_C_I / (1.0 + (w * r * PPF_C_I) ** 2)
           + w * PPF_C_Q / (1.0 + (w * r * PPF_C_Q) ** 2);
    return 1.0 / $sqrt((1.0 + R_SOURCE * real_y) ** 2 + (R_SOURCE * imag_y) ** 2);
  endfunction

  // i: series r, shunt c
  function automatic real filter_i(input real f, input real vt);
    real wrc;
    wrc = 2.0 * PI * f * ppf_resistance(vt) * PPF_C_I;
    return 1.0 / $sqrt(1.0 + wrc * wrc);
  endfunction

  // q: series c, shunt r
  function automatic real filter_q(input real f, input real vt);
    real wrc;
    wrc = 2.0 * PI * f * ppf_resistance(vt) * PPF_C_Q;
    return wrc / $sqrt(1.0 + wrc * wrc);
  endfunction

  function automatic real buffer_gain(input real f);
    return BUF_SWING_FACTOR * across_band(f, BUF_GAIN_2G, BUF_GAIN_4G, BUF_GAIN_6G);
  endfunction

  function automatic real buffer_i(input real f, input real a, input real vt);
    return a * source_ratio(f, ppf_resistance(vt)) * filter_i(f, vt) * buffer_gain(f);
  endfunction

  function automatic real buffer_q(input real f, input real a, input real vt);
    return a * source_ratio(f, ppf_resistance(vt)) * filter_q(f, vt) * buffer_gain(f);
  endfunction

  function automatic real imbalance(input real f, input real vt);
    return 20.0 * $log10(filter_q(f, vt) / filter_i(f, vt));
  endfunction

  // square law on the gate amplitude behind the input network, compressed near A_SAT
  function automatic real squarer(input real f, input real a);
    real u;
    u = a * a / (1.0 + (f / DET_F_IN) ** 2);
    return DET_K * u / (1.0 + u / (DET_A_SAT * DET_A_SAT));
  endfunction

  function automatic real dac_output(input logic [5:0] code, input logic half_cell);
    return DAC_STEP_V * (real'(code) + (half_cell ? 0.5 : 0.0) - DAC_ZERO_CODE);
  endfunction

  // pair current, and the upward boost that is off below the replica's threshold
  function automatic real ota_current(input real vd);
    real boost;
    boost = (vd > OTA_V_BOOST) ? OTA_I_BOOST * tanh((vd - OTA_V_BOOST) / OTA_BOOST_EDGE) : 0.0;
    return OTA_I_TAIL * tanh(vd / V_LIN) + boost;
  endfunction

  function automatic real clamp(input real v);
    if (v > OTA_V_MAX) return OTA_V_MAX;
    if (v < OTA_V_MIN) return OTA_V_MIN;
    return v;
  endfunction

  real out_v, out_reference, ota_i, detector_target;
  real det_decay, ota_decay, switch_decay, a_cal;

  initial begin
    vtune         = 0.0;
    out_v         = OTA_V_CAL;
    out_reference = OTA_V_CAL;
    ota_i         = 0.0;
    detector_v    = 0.0;
    amplitude_i   = 0.0;
    amplitude_q   = 0.0;
    imbalance_db  = 0.0;
    cmp           = 1'b0;
    det_decay     = $exp(-STEP_NS * 1e-9 * 2.0 * PI * DET_POLE_HZ);
    ota_decay     = $exp(-STEP_NS * 1e-9 * 2.0 * PI * OTA_POLE_HZ);
    switch_decay  = $exp(-STEP_NS / SWITCH_TAU_NS);
  end

  // The grid is offset by half a step, so a clock on a whole number of steps never
  // shares a time point with it.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      // filter and buffers
      amplitude_i  = buffer_i(lo_frequency, lo_amplitude, vtune);
      amplitude_q  = buffer_q(lo_frequency, lo_amplitude, vtune);
      imbalance_db = imbalance(lo_frequency, vtune);

      // detector and dac on the load nodes
      if (cal) begin
        a_cal = $sqrt(amplitude_i ** 2 + amplitude_q ** 2) / 2.0 * 10.0 ** (DET_CAL_LOSS_DB / 20.0);
        detector_target = (1.0 + DET_K_MISMATCH) * squarer(lo_frequency, a_cal) - squarer(lo_frequency, a_cal);
      end else begin
        detector_target = (1.0 + DET_K_MISMATCH) * squarer(lo_frequency, amplitude_q)
                        - squarer(lo_frequency, amplitude_i);
      end
      detector_target = detector_target + DET_OFFSET_V + offset + dac_output(trim, half);
      detector_v = detector_target + (detector_v - detector_target) * det_decay;

      // ota
      ota_i = ota_current(detector_v) + (ota_i - ota_current(detector_v)) * ota_decay;

      // parked, the output integrates on its own node and vtune holds or resets
      if (park) begin
        if (az)
          out_v = OTA_V_CAL;
        else
          out_v = clamp(out_v + (ota_i - (out_v - OTA_V_CAL) / R_OUT) * STEP_NS * 1e-9 / C_PARKED);
      end else begin
        vtune = clamp(vtune + (ota_i - (vtune - OTA_V_CAL) / R_OUT) * STEP_NS * 1e-9 / C_VTUNE);
        if (az)
          vtune = OTA_V_CAL + (vtune - OTA_V_CAL) * switch_decay;
        out_v = vtune;
      end
      if (rst)
        vtune = vtune * switch_decay;

      // comparator inputs are reset while az is high
      if (az)
        out_reference = out_v;

      #(STEP_NS);
    end
  end

  // the comparator fires on the rising edge and holds its decision until the next one
  always @(posedge clk)
    cmp <= #(CMP_DELAY_NS) (out_v - out_reference + CMP_OFFSET_V) > 0.0;

endmodule

module lmq_model #(
  parameter int LOCK_CYCLES    = 24,
  parameter int RESTART_CYCLES = 200,
  parameter int MARGIN         = 4
) (
  input  logic       clk,
  input  logic       en,
  input  real        lo_frequency,
  input  real        lo_amplitude,
  input  real        offset,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal,
  output logic       rst,
  output logic       park,
  output logic       az,
  output logic       done,
  output logic       cmp,
  output real        vtune,
  output real        imbalance_db,
  output real        detector_v
);

  real amplitude_i, amplitude_q;

  lmq_model_analog analog (
    .clk          (clk),
    .trim         (trim),
    .half         (half),
    .cal          (cal),
    .rst          (rst),
    .park         (park),
    .az           (az),
    .lo_frequency (lo_frequency),
    .lo_amplitude (lo_amplitude),
    .offset       (offset),
    .cmp          (cmp),
    .vtune        (vtune),
    .imbalance_db (imbalance_db),
    .detector_v   (detector_v),
    .amplitude_i  (amplitude_i),
    .amplitude_q  (amplitude_q)
  );

  lmq_sar #(
    .LOCK_CYCLES    (LOCK_CYCLES),
    .RESTART_CYCLES (RESTART_CYCLES),
    .MARGIN         (MARGIN)
  ) sar (
    .clk  (clk),
    .en   (en),
    .cmp  (cmp),
    .trim (trim),
    .half (half),
    .cal  (cal),
    .rst  (rst),
    .park (park),
    .az   (az),
    .done (done)
  );

endmodule
