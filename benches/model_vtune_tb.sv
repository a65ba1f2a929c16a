`timescale 1ns/1ps

// The analog part of the model alone, released from 0 V as the transistor loop is.
// The corner's parameters arrive as defparam lines in model_params.svh.
module model_vtune_tb;

  localparam real RELEASE_NS = 5.0;
  localparam real RUN_NS     = 2000.0;
  localparam real WINDOW_NS  = 200.0;
  localparam real SAMPLE_NS  = 0.5;
  localparam real LOCK_BAND  = 5e-3;
  localparam int  SAMPLES    = 3990;

  logic       clk  = 1'b0;
  logic [5:0] trim = 6'd32;
  logic       half = 1'b0;
  logic       cal  = 1'b0;
  logic       rst  = 1'b1;
  logic       park = 1'b1;
  logic       az   = 1'b1;
  real        lo_frequency, lo_amplitude;
  real        offset = 0.0;
  logic       cmp;
  real        vtune, imbalance_db, detector_v, amplitude_i, amplitude_q;
  real        trace [SAMPLES];
  real        lock_ns;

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

  `include "model_params.svh"

  initial begin
    if (!$value$plusargs("fin=%f", lo_frequency) || !$value$plusargs("amplitude=%f", lo_amplitude))
      $fatal(1, "give +fin and +amplitude");
    #(RELEASE_NS);
    rst  = 1'b0;
    park = 1'b0;
    az   = 1'b0;
    for (int index = 0; index < SAMPLES; index++) begin
      #(SAMPLE_NS);
      trace[index] = vtune;
    end

    // release to the last sample outside the band about the final value
    lock_ns = 0.0;
    for (int index = 0; index < SAMPLES; index++)
      if (trace[index] - vtune > LOCK_BAND || vtune - trace[index] > LOCK_BAND)
        lock_ns = (index + 1) * SAMPLE_NS;
    $display("model vtune %.6f drift %.6f imbalance %.5f detector %.6f amplitude_i %.5f amplitude_q %.5f lock_ns %.2f",
             vtune, vtune - trace[SAMPLES - 1 - int'(WINDOW_NS / SAMPLE_NS)], imbalance_db, detector_v,
             amplitude_i, amplitude_q, lock_ns);
    $finish;
  end

endmodule
